model taps: operating point of the references
* ============================================================================
* taps.sp  Window taps and vcm at the operating point
* ============================================================================
* The comparator ramps of refs.sp are centred on the taps found here, so a
* tap that is off by a unit is still measured.

vdd   avdd  0 {vdd}
vss   avss  0 0
vrsup ref_supply 0 {vdd}
iref0 ref_diode 0 1u
xmr0  ref_diode ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+     ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1  iref      ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+     ad=1.16 as=1.16 pd=8.58 ps=8.58

vpd   pd_a  0 0
vpdb  pdb_a 0 {vdd}
xbias iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss bias
xref  pd_a pdb_a vs vth_hi vth_lo avdd avss refgen
xvcm  vcm avdd avss vcm_gen

.control
op
let high = v(vth_hi)
let low = v(vth_lo)
echo "tap_hi = $&high"
echo "tap_lo = $&low"
.endc
.end
