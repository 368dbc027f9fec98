model leak: leakage into we and the corner's feedback capacitance
* ============================================================================
* leak.sp  Leakage into we at three output levels, and C_f
* ============================================================================
* The loop holds we within the offset of vcm while it integrates, so each
* copy holds we at vdd/2 and out at one level of the window, with the switches
* open and their middle nodes at vs. The current that each we source takes is
* the leakage that would reach the feedback capacitor. The reference switch
* is held closed, so vref sits at vcm as after a release; open, vref would
* be a node of femtosiemens that the operating point cannot settle, and the
* switch touches neither we nor out.

vdd   avdd  0 {vdd}
vss   avss  0 0
vcm   vcm   0 {vdd/2}
vvs   vs    0 {vdd/2}
iref  avdd  iref 1u
xbias iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss bias

* The levels come through 1 kOhm, as from the controller's output cells,
* because the extracted drivers' coupling to ideal sources stalled ngspice.
vrst  rst_c 0 0
rrst  rst_c rst 1k
vwide wide_c 0 0
rwide wide_c wide 1k
vtrk  trk_c 0 {dvdd}
rtrk  trk_c trk 1k
vstrb strb_c 0 0
rstrb strb_c strb 1k
vpd   pd_c  0 0
rpd   pd_c  pd 1k
xdrv  rst wide trk strb pd rst_on rst_onb ref_on ref_onb wide_on wide_onb trk_on
+     trk_onb bot_on strb_a pd_a pdb_a avdd avss drivers
vrefc ref_c  0 {vdd}
vrefo ref_cb 0 0

* ---------------------------------------------------------------------------
* Integrators with we and out held
* ---------------------------------------------------------------------------
.subckt held_integrator vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb
+                       wide_on wide_onb trk_on trk_onb bot_on avdd avss level = 0.9
vwe   we  0 {vdd/2}
vout  out 0 {level}
xint  we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb wide_on wide_onb
+     avdd avss integrator
xsh   out held trk_on trk_onb bot_on avdd avss sample_hold
cadc  held 0 200f
.ends held_integrator

xlow  vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_c ref_cb wide_on wide_onb trk_on
+     trk_onb bot_on avdd avss held_integrator level = {vdd * 0.5 / 1.8}
xmid  vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_c ref_cb wide_on wide_onb trk_on
+     trk_onb bot_on avdd avss held_integrator level = {vdd * 0.9 / 1.8}
xhigh vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_c ref_cb wide_on wide_onb trk_on
+     trk_onb bot_on avdd avss held_integrator level = {vdd * 1.3 / 1.8}

* ---------------------------------------------------------------------------
* Feedback capacitors of the corner
* ---------------------------------------------------------------------------
vc5w  c5_we   0 {vdd/2}
vc5o  c5_out  0 dc {vdd/2} ac 1
xc5   c5_we c5_out c5_we 0 fbcap
vc40w c40_we  0 {vdd/2}
vc40o c40_out 0 dc {vdd/2} ac 1
xc40  c40_we c40_out c40_out 0 fbcap

* ngspice puts gmin across every junction, and at the default 1e-12 S it
* would add about 0.9 pA from each reverse-biased junction on we.
.options gmin=1e-15 reltol=1e-5 abstol=1e-16

.control
op
let leak_low  = i(v.xlow.vwe) * 1e12
let leak_mid  = i(v.xmid.vwe) * 1e12
let leak_high = i(v.xhigh.vwe) * 1e12
echo "leak_low_pa = $&leak_low"
echo "leak_mid_pa = $&leak_mid"
echo "leak_high_pa = $&leak_high"
ac lin 1 10k 10k
let c5  = abs(i(vc5w)) / (2 * pi * 1e4) * 1e12
let c40 = abs(i(vc40w)) / (2 * pi * 1e4) * 1e12
echo "cf5_pf = $&c5"
echo "cf40_pf = $&c40"
.endc
.end
