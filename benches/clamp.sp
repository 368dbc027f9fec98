clamp: we clamp diode, reverse leakage at 0.9 V and forward drop at 1 uA
* ============================================================================
* clamp.sp  Reverse leakage and forward drop of the we clamp
* ============================================================================
* The diode is the integrator's own instance line, copied from
* cells/integrator.sp. gmin is lowered as in the leak bench, because at the
* default 1e-12 S it would read 0.9 pA across the junction.

vss   avss  0 0

* reverse, we at vcm's level
vrev  rev   0 0.9
xrev  avss  rev sky130_fd_pr__diode_pw2nd_05v5 area=0.0725 perim=1.08

* forward, 1 uA drawn out of we
ifwd  fwd   0 1u
xfwd  avss  fwd sky130_fd_pr__diode_pw2nd_05v5 area=0.0725 perim=1.08

* forward, 250 nA, the step benches' negative current
ilow  low   0 250n
xlow  avss  low sky130_fd_pr__diode_pw2nd_05v5 area=0.0725 perim=1.08

.options gmin=1e-15 abstol=1e-18
.control
op
let clamp_leak_fa = abs(i(vrev)) * 1e15
let clamp_vf_mv   = abs(v(fwd)) * 1000
let clamp_vf_250n_mv = abs(v(low)) * 1000
echo "clamp_leak_fa = $&clamp_leak_fa"
echo "clamp_vf_mv = $&clamp_vf_mv"
echo "clamp_vf_250n_mv = $&clamp_vf_250n_mv"
.endc
.end
