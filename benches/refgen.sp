refgen: window taps and vs against their ratios of avdd
* ============================================================================
* refgen.sp  Ladder taps and vs at the operating point
* ============================================================================

vdd   avdd  0 {vdd}
vss   avss  0 0
vpd   pd_a  0 0
vpdb  pdb_a 0 {vdd}

xref  pd_a pdb_a vs vth_hi vth_lo avdd avss refgen

.control
op
let supply   = v(avdd)
let hi_mv    = (v(vth_hi) - supply * 14 / 18) * 1000
let lo_mv    = (v(vth_lo) - supply * 4 / 18) * 1000
let vs_mv    = (v(vs) - supply / 2) * 1000
let error_mv = abs(hi_mv)
if abs(lo_mv) > error_mv
  let error_mv = abs(lo_mv)
end
if abs(vs_mv) > error_mv
  let error_mv = abs(vs_mv)
end
let ladder_ua = -i(vdd) * 1e6
echo "error_mv = $&error_mv"
echo "hi_mv = $&hi_mv"
echo "lo_mv = $&lo_mv"
echo "vs_mv = $&vs_mv"
echo "supply_ua = $&ladder_ua"
.endc
.end
