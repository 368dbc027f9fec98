tswitch_ron: on-resistance of each T-switch leg at a = b = vcm
* ============================================================================
* tswitch_ron.sp  On-resistance of each T-switch leg
* ============================================================================
* Every port is tied to vcm through its own small offset source, and the
* branch current with the voltage of m gives each leg. Two gate states are
* needed because S3 only conducts while the switch is open: with on and onb
* both low, S1, S2p and S3p conduct into m; with both high, S2n and S3n do.

.param vcm_v = {vdd/2}

* supplies
vdd  avdd 0 {vdd}
vss  avss 0 0

* state A: on = onb = 0 (S1, S2p, S3p)
va_a  a_a  0 {vcm_v + 1m}
vb_a  b_a  0 {vcm_v - 1m}
vc_a  c_a  0 {vcm_v}
xa    a_a b_a c_a avss avss avdd avss tswitch

* state B: on = onb = avdd (S2n, S3n)
vb_b  b_b  0 {vcm_v - 1m}
vc_b  c_b  0 {vcm_v + 1m}
va_b  a_b  0 {vcm_v}
xb    a_b b_b c_b avdd avdd avdd avss tswitch

* state C: closed, on = avdd, onb = 0 (S1 and both halves of S2)
va_c  a_c  0 {vcm_v + 1m}
vb_c  b_c  0 {vcm_v - 1m}
xc    a_c b_c c_c avdd avss avdd avss tswitch
vc_c  c_c  0 {vcm_v}

* range switch closed
va_r  a_r  0 {vcm_v + 1m}
vb_r  b_r  0 {vcm_v - 1m}
vw_r  w_r  0 {vcm_v}
vc_r  c_r  0 {vcm_v}
xr    a_r b_r w_r c_r avdd avss avdd avss tswitch_range

* range switch open: only the short from a to we conducts
va_s  a_s  0 {vcm_v + 1m}
vb_s  b_s  0 {vcm_v}
vw_s  w_s  0 {vcm_v - 1m}
vc_s  c_s  0 {vcm_v}
xs    a_s b_s w_s c_s avss avdd avdd avss tswitch_range

.control
op
let r_s1   = (v(a_a) - v(xa.m)) / (-i(va_a))
let r_s2p  = (v(xa.m) - v(b_a)) / i(vb_a)
let r_s3p  = (v(xa.m) - v(c_a)) / i(vc_a)
let r_s2n  = (v(xb.m) - v(b_b)) / i(vb_b)
let r_s3n  = (v(c_b) - v(xb.m)) / (-i(vc_b))
let r_s2   = 1 / (1/r_s2p + 1/r_s2n)
let r_s3   = 1 / (1/r_s3p + 1/r_s3n)
let r_s1c  = (v(a_c) - v(xc.m)) / (-i(va_c))
let r_s2c  = (v(xc.m) - v(b_c)) / i(vb_c)
let r_r1   = (v(a_r) - v(xr.m)) / (-i(va_r))
let r_r2   = (v(xr.m) - v(b_r)) / i(vb_r)
let r_r4   = (v(a_s) - v(w_s)) / i(vw_s)
let ron_s1 = r_s1 / 1000
let ron_s2 = r_s2 / 1000
let ron_s3 = r_s3 / 1000
let ron_s1_closed = r_s1c / 1000
let ron_s2_closed = r_s2c / 1000
let ron_range_s1 = r_r1 / 1000
let ron_range_s2 = r_r2 / 1000
let ron_range_short = r_r4 / 1000
echo "ron_s1_kohm = $&ron_s1"
echo "ron_s2_kohm = $&ron_s2"
echo "ron_s3_kohm = $&ron_s3"
echo "ron_s1_closed_kohm = $&ron_s1_closed"
echo "ron_s2_closed_kohm = $&ron_s2_closed"
echo "ron_range_s1_kohm = $&ron_range_s1"
echo "ron_range_s2_kohm = $&ron_range_s2"
echo "ron_range_short_kohm = $&ron_range_short"
.endc
.end
