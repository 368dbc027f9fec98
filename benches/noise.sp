noise: integrator output noise on range 2, an estimate from .noise
* ============================================================================
* noise.sp  Reading noise on range 2 from .noise and kT/C
* ============================================================================
* ngspice has no periodic noise analysis, so the reading noise is estimated
* in two parts and added in power:
*   - the .noise spectrum of out in the integrating state on 5 pF, weighted by
*     the reading's four instants (signal release and sample at 0 and 40 us,
*     zero release and sample at 52 and 54 us), and
*   - the switch's kT/C frozen on we at each release, sqrt(kT C_we) / C_f out,
*     for two independently reset frames.
* C_f and C_we are measured here at the corner. The OTA's own noise at each
* release is in the first part, so only the switch's share is in the second.

.include $ROOT/cells/integrator.sp

.param vcm_dc = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies, reference current and bias
* ----------------------------------------------------------------------------
vdd_s     avdd_s  0      {vdd}
rdd       avdd_s  avdd   1
vss       avss    0      0

vref_sup  ref_sup 0      {vdd}
iref_set  ref_dio 0      1u
xbp_dio   ref_dio ref_dio ref_sup ref_sup sky130_fd_pr__pfet_01v8 w=4 l=2
+         ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_out   iref    ref_dio ref_sup ref_sup sky130_fd_pr__pfet_01v8 w=4 l=2
+         ad=1.16 as=1.16 pd=8.58 ps=8.58

vpd       pd_a    0      0
vpdb      pdb_a   0      {vdd}
xbias     iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss bias

* ----------------------------------------------------------------------------
* Integrator on range 2, integrating
* ----------------------------------------------------------------------------
* vcm is stiff: the reference's own noise belongs to refgen and its decoupling
vcm_src   vcm_s   0      dc {vcm_dc} ac 0
rcm       vcm_s   vcm    1
vvs       vs      0      {vcm_dc}

vrst      rst_on   0     0
vrstb     rst_onb  0     {vdd}
vwide     wide_on  0     0
vwideb    wide_onb 0     {vdd}

xint      we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb wide_on wide_onb
+         avdd avss integrator

* AC test current into we, for C_f
iinj      0       we     dc 0 ac 0

* Electrode to a stiff counter node. The potentiostat's own noise is not the
* macro's, and a 1 kOhm source would add about 80 nV/rtHz at out.
vce       ce_s    0      {vcm_dc}
rce       ce_s    ce     1
rel       we      ce     1G
cel       we      ce     100p

* sample-and-hold tracking, comparators in reset
vtrk      trk_on  0      {vdd}
vtrkb     trk_onb 0      0
vbot      bot_on  0      {vdd}
xsh       out held trk_on trk_onb bot_on avdd avss sample_hold
vthhi     vth_hi  0      {1.4/1.8*vdd}
vthlo     vth_lo  0      {0.4/1.8*vdd}
vstrb     strb_a  0      0
xhi       out vth_hi strb_a hi avdd avss comp_hi
xlo       vth_lo out strb_a lo avdd avss comp_lo

* Holds out at vcm at DC, where the open reset leaves it undefined
vhold     hold_s  0      {vcm_dc}
lhold     hold_s  out    1e6

* corner temperature for kT
btemp     temp_c  0      v = temper

.control
set num_threads=1

op
let kt = 1.380649e-23 * (v(temp_c) + 273.15)
set kt = $&kt

* ----------------------------------------------------------------------------
* C_f and C_we at 10 kHz
* ----------------------------------------------------------------------------
alter @iinj[acmag] = 1
ac lin 1 10k 10k
let cf = 1 / (2 * pi * 1e4 * abs(v(out)))
set cf = $&cf
alter @iinj[acmag] = 0
alter @vcm_src[acmag] = 1
ac lin 1 10k 10k
let cwe = $cf * (abs(v(out) / v(vcm)) - 1)
set cwe = $&cwe
let cf_pf = $cf * 1e12
let cwe_pf = cwe * 1e12
echo "cf_pf = $&cf_pf"
echo "cwe_pf = $&cwe_pf"

* ----------------------------------------------------------------------------
* Integrating state, weighted by the zero-signal difference
* ----------------------------------------------------------------------------
noise v(out) vcm_src dec 20 1 100meg 1

* poly resistors must show thermal noise, or the kit's noise model is off
let poly_nv = onoise_total_r.xbias.xr_p1.rbody_thermal * 1e9
echo "poly_noise_nv = $&poly_nv"

* spectral plot, made just before the summary
setplot previous
let w = 2 * pi * frequency
let re = 1 - cos(w * 40u) - cos(w * 52u) + cos(w * 54u)
let im = 0 - sin(w * 40u) - sin(w * 52u) + sin(w * 54u)
let weighted = onoise_spectrum^2 * (re^2 + im^2)
let power = integ(weighted)
let noise_var = power[length(power) - 1]
set noise_var = $&noise_var
let noise_uv = sqrt(noise_var) * 1e6
echo "noise_part_uv = $&noise_uv"

* ----------------------------------------------------------------------------
* Reset noise and total
* ----------------------------------------------------------------------------
let reset_var = 2 * $kt * $cwe / $cf^2
let reset_uv = sqrt(reset_var) * 1e6
echo "reset_part_uv = $&reset_uv"
let out_uv = sqrt($noise_var + reset_var) * 1e6
echo "out_uv = $&out_uv"
echo "noise estimate: .noise of the integrating state weighted by the zero-signal difference, plus kT C_we frozen in each of two frames"
.endc

.end
