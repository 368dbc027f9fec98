leak: integrator leakage with the input open, 20.48 ms range
* ============================================================================
* leak.sp  Equivalent input leakage on the 20.48 ms range
* ============================================================================
* Nothing is attached to we but its own wiring, since an electrode's 1 GOhm
* would carry offset / 1 GOhm, which is not leakage of the macro. out carries
* the sample-and-hold, which tracks through the whole frame. The reset
* opens at trel and out is read 2 us and 20482 us later, the sample points
* of a zero frame and of a range 5 frame.

.param trel   = 20u
.param edge   = 1n

* ---------------------------------------------------------------------------
* Supplies, references and bias
* ---------------------------------------------------------------------------
vdd   avdd  0 {vdd}
vss   avss  0 0
vcm   vcm   0 {vdd/2}
vvs   vs    0 {vdd/2}
iref  avdd  iref 1u

xbias iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss bias

* ---------------------------------------------------------------------------
* Controller levels and drivers
* ---------------------------------------------------------------------------
vrst  rst   0 pwl(0 {dvdd} {trel} {dvdd} {trel + edge} 0)
vwide wide  0 0
vtrk  trk   0 {dvdd}
vstrb strb  0 0
vpd   pd    0 0

xdrv  rst wide trk strb pd rst_on rst_onb wide_on wide_onb trk_on trk_onb bot_on
+     strb_a pd_a pdb_a avdd avss drivers

* ---------------------------------------------------------------------------
* Integrator, we open
* ---------------------------------------------------------------------------
xint  we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb wide_on wide_onb avdd avss
+     integrator

* next stage: sample-and-hold tracking through the frame, ADC input
xsh   out held trk_on trk_onb bot_on avdd avss sample_hold
cadc  held 0 200f

* ---------------------------------------------------------------------------
* Feedback capacitance of the corner
* ---------------------------------------------------------------------------
* A copy of fbcap with its top plates ramped at 1 V/us. The current into the
* out terminal is the 5 pF unit alone.
vcf   cf_we  0 pwl(0 0 5u 0 6u 1)
vcfo  cf_out 0 0
vcfx  cf_x35 0 0
xcf   cf_we cf_out cf_x35 avss fbcap

* ---------------------------------------------------------------------------
* Read-back copy
* ---------------------------------------------------------------------------
* A second integrator with a known 1 pA into its we shows that the drift
* measurement resolves the limit.
xcal  we_cal out_cal vcm vs vbn vbnc vbp vbpc rst_on rst_onb wide_on wide_onb
+     avdd avss integrator
ical  avss we_cal 1p
xshc  out_cal held_cal trk_on trk_onb bot_on avdd avss sample_hold
cadcc held_cal 0 200f

.include $ROOT/cells/integrator.sp

* ngspice puts gmin across every junction. At the default 1e-12 S it adds
* 0.9 pA from each reverse-biased junction on we, far above the modelled
* diode current, so it is lowered here.

.options gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
save v(we) v(out) v(out_cal) v(vcm) v(xint.xrst.m) v(xint.x35) v(xint.xrange.m) i(vcfo)
tran 10n 20.52m 0 20u
meas tran i_cf    avg i(vcfo) from=5.2u to=5.8u
meas tran v_start find v(out) at=22u
meas tran v_end   find v(out) at=20.502m
meas tran we_start find v(we) at=22u
meas tran cm_start find v(vcm) at=22u
meas tran m_start find v(xint.xrst.m) at=22u
meas tran x35_start find v(xint.x35) at=22u
meas tran mr_start find v(xint.xrange.m) at=22u
meas tran we_end  find v(we) at=20.502m
meas tran m_end   find v(xint.xrst.m) at=20.502m
meas tran vcal_start find v(out_cal) at=22u
meas tran vcal_end   find v(out_cal) at=20.502m
let cf_pf   = abs(i_cf) / 1e6 * 1e12
let cal_pa  = abs(cf_pf * 1e-12 * (vcal_end - vcal_start) / 20.48m) * 1e12
let leak_pa = abs(cf_pf * 1e-12 * (v_end - v_start) / 20.48m) * 1e12
let drift_mv = (v_end - v_start) * 1000
let offset_mv = (we_start - cm_start) * 1000
let vds_rst_mv = (we_start - m_start) * 1000
let vds_range_mv = (x35_start - mr_start) * 1000
let vds_rst_end_mv = (we_end - m_end) * 1000
echo "leak_pa = $&leak_pa"
echo "cal_pa = $&cal_pa"
echo "cf_pf = $&cf_pf"
echo "drift_mv = $&drift_mv"
echo "offset_mv = $&offset_mv"
echo "vds_rst_mv = $&vds_rst_mv"
echo "vds_range_mv = $&vds_range_mv"
echo "vds_rst_end_mv = $&vds_rst_end_mv"
.endc
.end
