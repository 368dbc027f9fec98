review_r2: range 1 reading of 250 nA from a signal and a zero frame
* ============================================================================
* review_r2.sp  Correlated double sampling on range 1 at 250 nA
* ============================================================================
* A zero frame sets the held node, then the signal frame (N = 5) and its zero
* frame (N = 2) run with the controller's edges: sample at k = N, reset at
* N + 1, next release at N + 17, tracking from k = -5.

.include $ROOT/cells/integrator.sp

.param tclk    = 1u
.param edge    = 2n
.param current = 250n
.param nsignal = 5

* ---------------------------------------------------------------------------
* Frame edges (us)
* ---------------------------------------------------------------------------
* first zero frame released at 10, signal frame at 29, its zero frame at 51
.param tz0 = 10u
.param ts  = {tz0 + 19 * tclk}
.param tz  = {ts + (nsignal + 17) * tclk}

* ---------------------------------------------------------------------------
* Supplies, bias and references
* ---------------------------------------------------------------------------
vavdd avdd 0 {vdd}
vss   avss 0 0
iref  avdd iref 1u

xbias iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss                  bias
xref  pd_a pdb_a vs vth_hi vth_lo avdd avss                       refgen
xvcm  vcm avdd avss                                                vcm_gen

* ---------------------------------------------------------------------------
* Controller levels
* ---------------------------------------------------------------------------
vwide wide 0 0
vpd   pd   0 0
vrst  rst  0 pwl(0 {dvdd}
+       {tz0} {dvdd} {tz0 + edge} 0 {tz0 + 3 * tclk} 0 {tz0 + 3 * tclk + edge} {dvdd}
+       {ts}  {dvdd} {ts + edge}  0 {ts + (nsignal + 1) * tclk} 0 {ts + (nsignal + 1) * tclk + edge} {dvdd}
+       {tz}  {dvdd} {tz + edge}  0 {tz + 3 * tclk} 0 {tz + 3 * tclk + edge} {dvdd})
vtrk  trk  0 pwl(0 0
+       {tz0 - 5 * tclk} 0 {tz0 - 5 * tclk + edge} {dvdd} {tz0 + 2 * tclk} {dvdd} {tz0 + 2 * tclk + edge} 0
+       {ts - 5 * tclk}  0 {ts - 5 * tclk + edge}  {dvdd} {ts + nsignal * tclk} {dvdd} {ts + nsignal * tclk + edge} 0
+       {tz - 5 * tclk}  0 {tz - 5 * tclk + edge}  {dvdd} {tz + 2 * tclk} {dvdd} {tz + 2 * tclk + edge} 0)

* strobes from k = 0.5 to N - 1.5 on falling edges, and on the sample edge
vstrb strb 0 pwl(0 0
+       {tz0 + 0.5u} 0 {tz0 + 0.5u + edge} {dvdd} {tz0 + 1u} {dvdd} {tz0 + 1u + edge} 0
+       {tz0 + 2u}   0 {tz0 + 2u + edge}   {dvdd} {tz0 + 2.5u} {dvdd} {tz0 + 2.5u + edge} 0
+       {ts + 0.5u}  0 {ts + 0.5u + edge}  {dvdd} {ts + 1u} {dvdd} {ts + 1u + edge} 0
+       {ts + 1.5u}  0 {ts + 1.5u + edge}  {dvdd} {ts + 2u} {dvdd} {ts + 2u + edge} 0
+       {ts + 2.5u}  0 {ts + 2.5u + edge}  {dvdd} {ts + 3u} {dvdd} {ts + 3u + edge} 0
+       {ts + 3.5u}  0 {ts + 3.5u + edge}  {dvdd} {ts + 4u} {dvdd} {ts + 4u + edge} 0
+       {ts + 5u}    0 {ts + 5u + edge}    {dvdd} {ts + 5.5u} {dvdd} {ts + 5.5u + edge} 0
+       {tz + 0.5u}  0 {tz + 0.5u + edge}  {dvdd} {tz + 1u} {dvdd} {tz + 1u + edge} 0
+       {tz + 2u}    0 {tz + 2u + edge}    {dvdd} {tz + 2.5u} {dvdd} {tz + 2.5u + edge} 0)

xdrv  rst wide trk strb pd rst_on rst_onb ref_on ref_onb wide_on wide_onb
+     trk_on trk_onb bot_on strb_a pd_a pdb_a avdd avss            drivers

* ---------------------------------------------------------------------------
* Integrator, hold and comparators
* ---------------------------------------------------------------------------
xint  we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb
+     wide_on wide_onb avdd avss                                   integrator
xsh   out held trk_on trk_onb bot_on avdd avss                     sample_hold
xhi   out vth_hi strb_a hi avdd avss                               comp_hi
xlo   vth_lo out strb_a lo avdd avss                               comp_lo
cadc  held 0 200f

* ---------------------------------------------------------------------------
* Electrode
* ---------------------------------------------------------------------------
vcnt  counter_drive 0 {vdd / 2}
rcnt  counter_drive counter 1k
rel   we counter 1G
cel   we counter 100p
vel   el_source we 0
iel   counter el_source {current}

* ---------------------------------------------------------------------------
* Feedback capacitance of the corner
* ---------------------------------------------------------------------------
* A copy of fbcap with the 35 pF plates both on we, so the current into the
* we terminal is the 5 pF unit's alone.
vc5_we  c5_we  0 {vdd / 2}
vc5_out c5_out 0 pwl(0 {vdd / 2} 60u {vdd / 2 - 0.6})
xc5     c5_we c5_out c5_we 0 fbcap

.tran 10n 60u
.save v(held) v(vcm) i(vc5_we) i(vel)

.control
run

* held values at k = N + 6 of each frame (ts + 11 us and tz + 8 us)
meas tran signal_v  find v(held) at=40u
meas tran zero_v    find v(held) at=59u
meas tran ic5       avg i(vc5_we) from=10u to=50u
meas tran iin       avg i(vel) from=10u to=50u

* vcm at each sample against its value before the release
meas tran vcm_s0    find v(vcm) at=28.9u
meas tran vcm_s     find v(vcm) at=34u
meas tran vcm_z0    find v(vcm) at=50.9u
meas tran vcm_z     find v(vcm) at=53u

let cf_pf       = abs(ic5) / (0.6 / 60u) * 1e12
let cf          = cf_pf * 1e-12
let vdiff_mv    = (zero_v - signal_v) * 1000
let current_na  = iin * 1e9
* reading over N - 2 = 3 cycles
let expected_mv = iin * 3u / cf * 1000
let error_pct   = (vdiff_mv / expected_mv - 1) * 100
let vcm_step_mv = ((vcm_z - vcm_z0) - (vcm_s - vcm_s0)) * 1000
let vcm_pct     = vcm_step_mv / expected_mv * 100
echo "cf_pf = $&cf_pf"
echo "current_na = $&current_na"
echo "vdiff_mv = $&vdiff_mv"
echo "expected_mv = $&expected_mv"
echo "error_pct = $&error_pct"
echo "vcm_step_mv = $&vcm_step_mv"
echo "vcm_pct = $&vcm_pct"
.endc
.end
