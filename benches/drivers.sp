drivers: order of the sample phases at the fall of trk
* ============================================================================
* drivers.sp  Order of the sample phases from the drivers
* ============================================================================
* trk falls and strb rises on one controller edge. The sample phases drive a
* sample_hold, the strobe both comparators' clocks, and the other phases
* their switches' gate loads.

.param t0   = 2u
.param edge = 1n

* ----------------------------------------------------------------------------
* Supplies and controller levels
* ----------------------------------------------------------------------------
vdd   avdd  0 {vdd}
vss   avss  0 0
* The levels come through 1 kOhm, as from the controller's output cells,
* because the extracted drivers' coupling to ideal sources stalled ngspice.
vrst  rst_c 0 {dvdd}
rrst  rst_c rst 1k
vwide wide_c 0 0
rwide wide_c wide 1k
vpd   pd_c  0 0
rpd   pd_c  pd 1k
vtrk  trk_c 0 pwl(0 {dvdd} {t0} {dvdd} {t0 + edge} 0)
rtrk  trk_c trk 1k
vstrb strb_c 0 pwl(0 0 {t0} 0 {t0 + edge} {dvdd})
rstrb strb_c strb 1k

* ----------------------------------------------------------------------------
* Drivers and their loads
* ----------------------------------------------------------------------------
xdrv  rst wide trk strb pd rst_on rst_onb ref_on ref_onb wide_on wide_onb
+     trk_on trk_onb bot_on strb_a pd_a pdb_a avdd avss drivers

vin   src   0 {vdd / 2}
rin   src   in 10k
xsh   in held trk_on trk_onb bot_on avdd avss sample_hold
cadc  held  0 200f

vhi   vth_hi 0 {vdd * 1.4 / 1.8}
vlo   vth_lo 0 {vdd * 0.4 / 1.8}
xchi  held vth_hi strb_a hi avdd avss comp_hi
xclo  held vth_lo strb_a lo avdd avss comp_lo

* switch gate loads
crst  rst_on   0 25f
crstb rst_onb  0 80f
cref  ref_on   0 5f
crefb ref_onb  0 5f
cwide wide_on  0 30f
cwb   wide_onb 0 80f
cpd   pd_a     0 100f
cpdb  pdb_a    0 100f

.control
tran 0.05n 2.1u 0 0.2n
let vhalf = v(avdd)[0] / 2
meas tran t_bot_fall  when v(bot_on)=$&vhalf fall=1
meas tran t_ton_fall  when v(trk_on)=$&vhalf fall=1
meas tran t_tonb_rise when v(trk_onb)=$&vhalf rise=1
meas tran t_bot_rise  when v(bot_on)=$&vhalf rise=1 from=2u
meas tran t_strb_rise when v(strb_a)=$&vhalf rise=1
let t_top = t_ton_fall
if t_tonb_rise > t_top
  let t_top = t_tonb_rise
end
let bot_lead_ns  = (t_ton_fall - t_bot_fall) * 1e9
let bot_close_ns = (t_bot_rise - t_top) * 1e9
let strb_lag_ns  = (t_strb_rise - t_top) * 1e9
let phase_order_ns = bot_lead_ns
if bot_close_ns < phase_order_ns
  let phase_order_ns = bot_close_ns
end
if strb_lag_ns < phase_order_ns
  let phase_order_ns = strb_lag_ns
end
echo "bot_lead_ns = $&bot_lead_ns"
echo "bot_close_ns = $&bot_close_ns"
echo "strb_lag_ns = $&strb_lag_ns"
echo "phase_order_ns = $&phase_order_ns"
.endc
.end
