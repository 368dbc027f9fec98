review_r1: zero frame after the hold capacitor is preset to 0.4 V and 0.9 V
* ============================================================================
* review_r1.sp  Zero samples with the hold capacitor preset
* ============================================================================
* Two identical lanes run the same zero frame. Only the initial charge on the
* held node differs, so any difference of the zero samples is the tracking
* charge left on we at the release.

.include $ROOT/cells/integrator.sp

.param tclk    = 1u
.param trel    = 20u
.param edge    = 2n
.param ncycles = 2

* ---------------------------------------------------------------------------
* One lane: bias, references, integrator, hold, comparators, drivers
* ---------------------------------------------------------------------------
.subckt lane rst wide trk strb pd held avdd
vss    avss 0 0
iref   avdd iref 1u

xbias  iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss                  bias
xref   pd_a pdb_a vs vth_hi vth_lo avdd avss                       refgen
xvcm   vcm avdd avss                                                vcm_gen
xint   we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb
+      wide_on wide_onb avdd avss                                   integrator
xsh    out held trk_on trk_onb bot_on avdd avss                     sample_hold
xhi    out vth_hi strb_a hi avdd avss                               comp_hi
xlo    vth_lo out strb_a lo avdd avss                               comp_lo
xdrv   rst wide trk strb pd rst_on rst_onb ref_on ref_onb wide_on wide_onb
+      trk_on trk_onb bot_on strb_a pd_a pdb_a avdd avss            drivers

* ADC input
cadc   held 0 200f

* electrode at zero current, counter node held at vcm's nominal level
vcnt   counter_drive 0 {vdd / 2}
rcnt   counter_drive counter 1k
rel    we counter 1G
cel    we counter 100p
.ends lane

* ---------------------------------------------------------------------------
* Supply and controller levels
* ---------------------------------------------------------------------------
* Range 1 zero frame: tracking from k = -5, release at k = 0, sample at
* k = N, reset closed again at k = N + 1. Strobes start half a cycle after
* the release and on the sample edge, as the controller places them.
vavdd avdd 0 {vdd}
vwide wide 0 0
vpd   pd   0 0
vrst  rst  0 pwl(0 {dvdd} {trel} {dvdd} {trel + edge} 0
+                {trel + (ncycles + 1) * tclk} 0 {trel + (ncycles + 1) * tclk + edge} {dvdd})
vtrk  trk  0 pwl(0 0 {trel - 5 * tclk} 0 {trel - 5 * tclk + edge} {dvdd}
+                {trel + ncycles * tclk} {dvdd} {trel + ncycles * tclk + edge} 0)
vstrb strb 0 pwl(0 0 {trel + 0.5 * tclk} 0 {trel + 0.5 * tclk + edge} {dvdd}
+                {trel + tclk} {dvdd} {trel + tclk + edge} 0
+                {trel + ncycles * tclk} 0 {trel + ncycles * tclk + edge} {dvdd}
+                {trel + (ncycles + 0.5) * tclk} {dvdd} {trel + (ncycles + 0.5) * tclk + edge} 0)

* ---------------------------------------------------------------------------
* Lanes with the held node preset low and at mid-supply
* ---------------------------------------------------------------------------
xlow  rst wide trk strb pd held_low  avdd lane
xmid  rst wide trk strb pd held_mid  avdd lane

.ic v(held_low)=0.4 v(held_mid)=0.9

.tran 10n 29u
.save v(held_low) v(held_mid) v(xlow.we) v(xmid.we) v(xlow.vcm) v(xmid.vcm)

.control
run

* preset check just before tracking
meas tran preset_low_v find v(held_low) at=14.9u
meas tran preset_mid_v find v(held_mid) at=14.9u

* we against vcm at the release
meas tran we_low       find v(xlow.we) at=19.99u
meas tran we_mid       find v(xmid.we) at=19.99u
meas tran vcm_low      find v(xlow.vcm) at=19.99u
meas tran vcm_mid      find v(xmid.vcm) at=19.99u

* zero samples at the end of the ADC window (k = N + 6)
meas tran zero_low_v   find v(held_low) at=28u
meas tran zero_mid_v   find v(held_mid) at=28u

let preset_error = abs(preset_low_v - 0.4) + abs(preset_mid_v - 0.9)
if preset_error > 0.01
  echo "review_r1: the held nodes did not start at 0.4 V and 0.9 V"
  quit 1
end

let difference_mv  = abs(zero_low_v - zero_mid_v) * 1000
let we_low_mv      = (we_low - vcm_low) * 1000
let we_mid_mv      = (we_mid - vcm_mid) * 1000
let closed         = difference_mv <= 0.36
echo "difference_mv = $&difference_mv"
echo "we_low_mv = $&we_low_mv"
echo "we_mid_mv = $&we_mid_mv"
echo "closed = $&closed"
.endc
.end
