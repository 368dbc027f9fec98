comp_lo: trip point against the lower window tap
* ============================================================================
* comp_lo.sp  Lower window comparator trip point
* ============================================================================
* inp climbs 0.5 mV a strobe from 30 mV below the tap, from 1 kOhm and
* 2.5 pF as out drives it in the macro. The figure is the ramp at the first
* strobe that decides high, less the tap.

.param vtap  = {vdd*0.4/1.8}
.param span  = 30m
.param edge  = 2n
.param ramp0 = 3u
.param ramp1 = 123u

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdd   avdd  0 {vdd}
vss   avss  0 0
vdrv  avdd_drv 0 {vdd}

* ---------------------------------------------------------------------------
* Controller levels and drivers, strobe at 1 MHz
* ---------------------------------------------------------------------------
* The levels come through 1 kOhm, as from the controller's output cells,
* because the extracted drivers' coupling to ideal sources stalled ngspice.
vrst  rst_c 0 {dvdd}
rrst  rst_c rst 1k
vwide wide_c 0 0
rwide wide_c wide 1k
vtrk  trk_c 0 0
rtrk  trk_c trk 1k
vpd   pd_c  0 0
rpd   pd_c  pd 1k
vstrb strb_c 0 pulse(0 {dvdd} 1.5u {edge} {edge} {0.5u - edge} 1u)
rstrb strb_c strb 1k
xdrv  rst wide trk strb pd rst_on rst_onb ref_on ref_onb wide_on wide_onb trk_on
+     trk_onb bot_on clk pd_a pdb_a avdd_drv avss drivers
cclk  clk   0 30f

* ---------------------------------------------------------------------------
* Tap and ramp
* ---------------------------------------------------------------------------
vtap  inn   0 {vtap}
vsrc  src   0 pwl(0 {vtap - span} {ramp0} {vtap - span} {ramp1} {vtap + span})
rsrc  src   inp 1k
csrc  inp   0 2.5p

xdut  inp inn clk out avdd avss comp_lo
cout  out   0 10f

.control
tran 10n 124u 0 20n
let vhalf = v(avdd)[0] / 2
meas tran t_trip when v(out)=$&vhalf rise=1 from=2.6u
meas tran v_trip find v(src) at=t_trip
let trip_mv = (v_trip - v(inn)[0]) * 1000
echo "trip_mv = $&trip_mv"
.endc
.end
