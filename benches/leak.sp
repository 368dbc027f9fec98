leak: integrator leakage with the input open, 20.48 ms range
* ============================================================================
* leak.sp  Equivalent input leakage on the 20.48 ms range
* ============================================================================
* Nothing is attached to we but its own wiring, since an electrode's 1 GOhm
* would carry offset / 1 GOhm, which is not leakage of the macro. out carries
* the sample-and-hold, which tracks through the whole frame. The reset opens
* at trel. Two more copies first take 2 pC, so that their out sits about
* 0.4 V below and above vcm, where a range 5 frame ends near the window's
* edges and an open switch without its T sees the swing. out is read 13 us
* after the release and 20.48 ms later (t0 and t1 below). The reference
* switch follows rst through the drivers, so vref is held through the frame
* as in use, and its own drift is printed beside the leakage.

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
* The levels come through 1 kOhm, as from the controller's output cells,
* because the extracted drivers' coupling to ideal sources stalled ngspice.
vrst  rst_c 0 pwl(0 {dvdd} {trel} {dvdd} {trel + edge} 0)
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

* ---------------------------------------------------------------------------
* Integrator, we open
* ---------------------------------------------------------------------------
xint  we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb wide_on wide_onb
+     avdd avss integrator

* next stage: sample-and-hold tracking through the frame, ADC input
xsh   out held trk_on trk_onb bot_on avdd avss sample_hold
cadc  held 0 200f

* out parked low and high by 200 nA for 10 us
xlo   we_lo out_lo vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb wide_on
+     wide_onb avdd avss integrator
ilo   avss  we_lo pwl(0 0 {trel + 1u} 0 {trel + 1u + edge} 200n {trel + 11u} 200n {trel + 11u + edge} 0)
xshl  out_lo held_lo trk_on trk_onb bot_on avdd avss sample_hold
cadcl held_lo 0 200f
xhi   we_hi out_hi vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb wide_on
+     wide_onb avdd avss integrator
ihi   we_hi avss pwl(0 0 {trel + 1u} 0 {trel + 1u + edge} 200n {trel + 11u} 200n {trel + 11u + edge} 0)
xshh  out_hi held_hi trk_on trk_onb bot_on avdd avss sample_hold
cadch held_hi 0 200f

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
xcal  we_cal out_cal vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb wide_on
+     wide_onb avdd avss integrator
ical  avss we_cal 1p
xshc  out_cal held_cal trk_on trk_onb bot_on avdd avss sample_hold
cadcc held_cal 0 200f

.include $ROOT/cells/integrator.sp

* ngspice puts gmin across every junction. At the default 1e-12 S it adds
* 0.9 pA from each reverse-biased junction on we, far above the modelled
* diode current, so it is lowered here.

.options gmin=1e-15 reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
save v(we) v(out) v(out_lo) v(out_hi) v(out_cal) v(vcm) v(xint.xrst.m) v(xint.x35) v(xint.xrange.m) i(vcfo)
save v(xint.vref) v(xlo.vref) v(xhi.vref)
* read at trel + 13 us and 20.48 ms later
tran 10n 20.523m 0 20u
let t0 = 33u
let t1 = 20.513m
let tframe = t1 - t0
meas tran i_cf    avg i(vcfo) from=5.2u to=5.8u
meas tran v_start find v(out) at=$&t0
meas tran v_end   find v(out) at=$&t1
meas tran lo_start find v(out_lo) at=$&t0
meas tran lo_end   find v(out_lo) at=$&t1
meas tran hi_start find v(out_hi) at=$&t0
meas tran hi_end   find v(out_hi) at=$&t1
meas tran we_start find v(we) at=$&t0
meas tran cm_start find v(vcm) at=$&t0
meas tran m_start find v(xint.xrst.m) at=$&t0
meas tran x35_start find v(xint.x35) at=$&t0
meas tran mr_start find v(xint.xrange.m) at=$&t0
meas tran we_end  find v(we) at=$&t1
meas tran m_end   find v(xint.xrst.m) at=$&t1
meas tran vcal_start find v(out_cal) at=$&t0
meas tran vcal_end   find v(out_cal) at=$&t1
meas tran ref_start    find v(xint.vref) at=$&t0
meas tran ref_end      find v(xint.vref) at=$&t1
meas tran ref_lo_start find v(xlo.vref) at=$&t0
meas tran ref_lo_end   find v(xlo.vref) at=$&t1
meas tran ref_hi_start find v(xhi.vref) at=$&t0
meas tran ref_hi_end   find v(xhi.vref) at=$&t1
let cf_pf   = abs(i_cf) / 1e6 * 1e12
let cal_pa  = abs(cf_pf * 1e-12 * (vcal_end - vcal_start) / tframe) * 1e12
let mid_pa  = abs(cf_pf * 1e-12 * (v_end - v_start) / tframe) * 1e12
let low_pa  = abs(cf_pf * 1e-12 * (lo_end - lo_start) / tframe) * 1e12
let high_pa = abs(cf_pf * 1e-12 * (hi_end - hi_start) / tframe) * 1e12
let leak_pa = mid_pa
if low_pa > leak_pa
  let leak_pa = low_pa
end
if high_pa > leak_pa
  let leak_pa = high_pa
end
let drift_mv = (v_end - v_start) * 1000
let out_low_v = lo_start
let out_high_v = hi_start
let offset_mv = (we_start - cm_start) * 1000
let vds_rst_mv = (we_start - m_start) * 1000
let vds_range_mv = (x35_start - mr_start) * 1000
let vds_rst_end_mv = (we_end - m_end) * 1000

* vref over the frame, and vref against vcm at the start
let ref_mid_uv  = abs(ref_end - ref_start) * 1e6
let ref_low_uv  = abs(ref_lo_end - ref_lo_start) * 1e6
let ref_high_uv = abs(ref_hi_end - ref_hi_start) * 1e6
let vref_drift_uv = ref_mid_uv
if ref_low_uv > vref_drift_uv
  let vref_drift_uv = ref_low_uv
end
if ref_high_uv > vref_drift_uv
  let vref_drift_uv = ref_high_uv
end
let vref_offset_mv = (ref_start - cm_start) * 1000
echo "leak_pa = $&leak_pa"
echo "leak_mid_pa = $&mid_pa"
echo "leak_low_pa = $&low_pa"
echo "leak_high_pa = $&high_pa"
echo "out_low_v = $&out_low_v"
echo "out_high_v = $&out_high_v"
echo "cal_pa = $&cal_pa"
echo "cf_pf = $&cf_pf"
echo "drift_mv = $&drift_mv"
echo "offset_mv = $&offset_mv"
echo "vds_rst_mv = $&vds_rst_mv"
echo "vds_range_mv = $&vds_range_mv"
echo "vds_rst_end_mv = $&vds_rst_end_mv"
echo "vref_drift_uv = $&vref_drift_uv"
echo "vref_drift_mid_uv = $&ref_mid_uv"
echo "vref_drift_low_uv = $&ref_low_uv"
echo "vref_drift_high_uv = $&ref_high_uv"
echo "vref_offset_mv = $&vref_offset_mv"
.endc
.end
