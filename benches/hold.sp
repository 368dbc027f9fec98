hold: sample-and-hold pedestal plus droop over 100 us
* ============================================================================
* hold.sp  Sample-and-hold pedestal and droop, three input levels
* ============================================================================
* Each level has its own drivers and sample_hold, sampled from 10 kOhm on the
* same trk fall. The source returns to vdd/2 one cycle after the sample, when
* the integrator would be reset. A fourth copy at vdd/2 carries a 1 pA test
* current, and its slope against the third gives the held capacitance.

.param vmid   = {vdd/2}
.param vlow   = {vdd*0.4/1.8}
.param vhigh  = {vdd*1.4/1.8}
.param tsamp  = 6u
.param thold  = 100u
.param edge   = 1n

* ---------------------------------------------------------------------------
* Supplies
* ---------------------------------------------------------------------------
vdd   avdd  0 {vdd}
vss   avss  0 0
vdrv  avdd_drv 0 {vdd}

* ---------------------------------------------------------------------------
* Controller levels, 1 ns edges
* ---------------------------------------------------------------------------
* The levels come through 1 kOhm, as from the controller's output cells,
* because the extracted drivers' coupling to ideal sources stalled ngspice.
vrst  rst_c 0 {dvdd}
rrst  rst_c rst 1k
vwide wide_c 0 0
rwide wide_c wide 1k
vpd   pd_c  0 0
rpd   pd_c  pd 1k
vtrk  trk_c 0 pulse(0 {dvdd} 1u {edge} {edge} {tsamp - 1u} 1)
rtrk  trk_c trk 1k
vstrb strb_c 0 pulse(0 {dvdd} {tsamp} {edge} {edge} 499n 1)
rstrb strb_c strb 1k

* ---------------------------------------------------------------------------
* Sources, 10 kOhm, back to vdd/2 after the sample
* ---------------------------------------------------------------------------
vsrc1 src1  0 pwl(0 {vlow}  {tsamp + 1u} {vlow}  {tsamp + 1.1u} {vmid})
vsrc2 src2  0 {vmid}
vsrc3 src3  0 pwl(0 {vhigh} {tsamp + 1u} {vhigh} {tsamp + 1.1u} {vmid})
vsrc4 src4  0 {vmid}
rsrc1 src1  in1 10k
rsrc2 src2  in2 10k
rsrc3 src3  in3 10k
rsrc4 src4  in4 10k

* ---------------------------------------------------------------------------
* Drivers and sample-and-hold copies
* ---------------------------------------------------------------------------
xdrv1 rst wide trk strb pd ro1 rob1 fo1 fob1 wo1 wob1 ton1 tonb1 bot1 stb1 pda1
+     pdb1 avdd_drv avss drivers
xdrv2 rst wide trk strb pd ro2 rob2 fo2 fob2 wo2 wob2 ton2 tonb2 bot2 stb2 pda2
+     pdb2 avdd_drv avss drivers
xdrv3 rst wide trk strb pd ro3 rob3 fo3 fob3 wo3 wob3 ton3 tonb3 bot3 stb3 pda3
+     pdb3 avdd_drv avss drivers
xdrv4 rst wide trk strb pd ro4 rob4 fo4 fob4 wo4 wob4 ton4 tonb4 bot4 stb4 pda4
+     pdb4 avdd_drv avss drivers

xsh1  in1 held1 ton1 tonb1 bot1 avdd avss sample_hold
xsh2  in2 held2 ton2 tonb2 bot2 avdd avss sample_hold
xsh3  in3 held3 ton3 tonb3 bot3 avdd avss sample_hold
xsh4  in4 held4 ton4 tonb4 bot4 avdd avss sample_hold

* switch gate and comparator clock loads
cro1  ro1 0 25f
crob1 rob1 0 80f
cfo1  fo1 0 25f
cfob1 fob1 0 80f
cwo1  wo1 0 30f
cwob1 wob1 0 80f
cstb1 stb1 0 40f
cro2  ro2 0 25f
crob2 rob2 0 80f
cfo2  fo2 0 25f
cfob2 fob2 0 80f
cwo2  wo2 0 30f
cwob2 wob2 0 80f
cstb2 stb2 0 40f
cro3  ro3 0 25f
crob3 rob3 0 80f
cfo3  fo3 0 25f
cfob3 fob3 0 80f
cwo3  wo3 0 30f
cwob3 wob3 0 80f
cstb3 stb3 0 40f
cro4  ro4 0 25f
crob4 rob4 0 80f
cfo4  fo4 0 25f
cfob4 fob4 0 80f
cwo4  wo4 0 30f
cwob4 wob4 0 80f
cstb4 stb4 0 40f

* ADC buffered input
cadc1 held1 0 200f
cadc2 held2 0 200f
cadc3 held3 0 200f
cadc4 held4 0 200f

* test current
itest avss held4 1p

* ---------------------------------------------------------------------------
* Tracking load: a fifth copy driven by a ramp on driver 1's phases
* ---------------------------------------------------------------------------
vramp ramp  0 pwl(0 {vlow} 1.5u {vlow} 5u {vhigh})
xsh5  ramp held5 ton1 tonb1 bot1 avdd avss sample_hold
cadc5 held5 0 200f

.options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
save v(avdd) v(ramp) v(in1) v(in2) v(in3) v(held1) v(held2) v(held3) v(held4) v(trk) v(strb) v(bot1) v(ton1) v(tonb1) v(stb1) i(vramp) i(vdrv)
tran 0.2n 106.2u 0 20n
let vhalf = v(avdd)[0] / 2
meas tran vin1  find v(in1) at=5.99u
meas tran vin2  find v(in2) at=5.99u
meas tran vin3  find v(in3) at=5.99u
meas tran vh1   find v(held1) at=106u
meas tran vh2   find v(held2) at=106u
meas tran vh3   find v(held3) at=106u
meas tran va2   find v(held2) at=16u
meas tran va4   find v(held4) at=16u
meas tran vb4   find v(held4) at=106u
meas tran t_bot_fall   when v(bot1)=$&vhalf fall=1
meas tran t_trk_fall   when v(ton1)=$&vhalf fall=1
meas tran t_bot_rise   when v(bot1)=$&vhalf rise=1 from=5.9u
meas tran t_strb_rise  when v(stb1)=$&vhalf rise=1
meas tran vr1 find v(ramp) at=3u
meas tran vr2 find v(ramp) at=4.5u
meas tran i_ramp       avg i(vramp) from=3u to=4.5u
meas tran i_drv        avg i(vdrv) from=50u to=100u
let e1 = abs(vh1 - vin1) * 1000
let e2 = abs(vh2 - vin2) * 1000
let e3 = abs(vh3 - vin3) * 1000
let error_mv = e1
if e2 > error_mv
  let error_mv = e2
end
if e3 > error_mv
  let error_mv = e3
end
let slope = (vb4 - va4) - (vh2 - va2)
let held_pf = 1e-12 * 90e-6 / slope * 1e12
let ramp_rate = (vr2 - vr1) / 1.5u
let track_load_pf = abs(i_ramp) / ramp_rate * 1e12
let drivers_leak_na = abs(i_drv) / 4 * 1e9
let bot_lead_ns  = (t_trk_fall - t_bot_fall) * 1e9
let bot_close_ns = (t_bot_rise - t_trk_fall) * 1e9
let strb_lag_ns  = (t_strb_rise - t_bot_fall) * 1e9
echo "error_mv = $&error_mv"
echo "error_low_mv = $&e1"
echo "error_mid_mv = $&e2"
echo "error_high_mv = $&e3"
echo "held_pf = $&held_pf"
echo "track_load_pf = $&track_load_pf"
echo "drivers_leak_na = $&drivers_leak_na"
echo "bot_lead_ns = $&bot_lead_ns"
echo "bot_close_ns = $&bot_close_ns"
echo "strb_lag_ns = $&strb_lag_ns"
.endc
.end
