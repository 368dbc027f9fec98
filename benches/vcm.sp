vcm: output impedance and load regulation of the vcm pin
* ============================================================================
* vcm.sp  Output impedance and load regulation of vcm
* ============================================================================
* The pin's follower, its ladder and the bias, awake, with the macro's own
* 30 fF of wiring. A test current source on the pin gives the impedance at
* three frequencies and the move of vcm for 100 nA drawn or sourced.

Vavdd avdd 0 {vdd}
Vref_supply ref_supply 0 {vdd}
Iref_bench  ref_diode 0 1u
xmref0 ref_diode ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref1 iref      ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

Vpd   pd_a  0 0
Vpdb  pdb_a 0 {vdd}
xbias iref pd_a pdb_a vbn vbnc vbp vbpc avdd 0 bias
xref  pd_a pdb_a vtap vcm vs vth_hi vth_lo avdd 0 refgen
xbuf  vtap vcm vbn pdb_a avdd 0 vcm_buffer
Cw_vcm vcm 0 30f
Itest 0 vcm dc 0 ac 1

.control
dc Itest -100n 100n 100n
let v0 = v(vcm)[1]
let source_uv = (v(vcm)[2] - v0) * 1e6
let sink_uv = (v(vcm)[0] - v0) * 1e6
echo "vcm_v = $&v0"
echo "shift_100na_in_uv = $&source_uv"
echo "shift_100na_out_uv = $&sink_uv"
ac lin 1 1k 1k
let z1k = abs(v(vcm)) / 1e3
echo "zout_1khz_kohm = $&z1k"
ac lin 1 100k 100k
let z100k = abs(v(vcm)) / 1e3
echo "zout_100khz_kohm = $&z100k"
ac lin 1 1meg 1meg
let z1m = abs(v(vcm)) / 1e3
echo "zout_1mhz_kohm = $&z1m"
.endc
.end
