model refs: vcm, window taps and comparator trip points
* ============================================================================
* refs.sp  References and window comparator trip points
* ============================================================================
* Each comparator sees a ramp of 0.5 mV per strobe across its tap at the
* operating point (tap_hi and tap_lo, which the model bench sets from
* taps.sp), against the ladder's own tap, from 1 kOhm and 2.5 pF as out would
* drive it.
* Without the capacitor the kickback current through 1 kOhm moved both trip
* points about 35 mV outside the window at tt. The model bench reads the ramp
* at the strobes on either side of the decision's change.

.param edge  = 2n
.param span  = 15m
.param ramp0 = 20.3u
.param ramp1 = 80.3u

* ---------------------------------------------------------------------------
* Supplies and reference current
* ---------------------------------------------------------------------------
vdd   avdd  0 {vdd}
vss   avss  0 0
vrsup ref_supply 0 {vdd}
iref0 ref_diode 0 1u
xmr0  ref_diode ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1  iref      ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---------------------------------------------------------------------------
* Controller levels and drivers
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
vstrb strb_c 0 pulse(0 {dvdd} 20.5u {edge} {edge} {0.5u - edge} 1u)
rstrb strb_c strb 1k
xdrv  rst wide trk strb pd rst_on rst_onb ref_on ref_onb wide_on wide_onb trk_on
+     trk_onb bot_on strb_a pd_a pdb_a avdd avss drivers

* ---------------------------------------------------------------------------
* Bias, ladder and vcm generator
* ---------------------------------------------------------------------------
xbias iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss bias
xref  pd_a pdb_a vs vth_hi vth_lo avdd avss refgen
xvcm  vcm avdd avss vcm_gen
cvcm  vcm   0 30f

* ---------------------------------------------------------------------------
* Comparators on ramps across their taps
* ---------------------------------------------------------------------------
vhis  hi_src 0 pwl(0 {tap_hi - span} {ramp0} {tap_hi - span} {ramp1} {tap_hi + span})
rhis  hi_src hi_in 1k
chis  hi_in  0 2.5p
vlos  lo_src 0 pwl(0 {tap_lo + span} {ramp0} {tap_lo + span} {ramp1} {tap_lo - span})
rlos  lo_src lo_in 1k
clos  lo_in  0 2.5p
xhi   hi_in  vth_hi strb_a hi avdd avss comp_hi
xlo   vth_lo lo_in  strb_a lo avdd avss comp_lo

.tran 10n 81u 0 20n
.save v(hi_in) v(lo_in) v(hi) v(lo) v(strb_a) v(vth_hi) v(vth_lo) v(vcm)

.control
run
linearize hi_in lo_in hi lo strb_a vth_hi vth_lo vcm
set wr_singlescale
set wr_vecnames
wrdata refs.dat hi_in lo_in hi lo strb_a vth_hi vth_lo vcm
.endc
.end
