noise: reading noise on range 2 with the reference path in transistors, an estimate from .noise
* ============================================================================
* noise.sp  Reading noise on range 2 from .noise and kT/C
* ============================================================================
* ngspice has no periodic noise analysis, so the noise of a reading is
* estimated in three parts and added in power:
*   - the .noise spectrum of out in the integrating state on 5 pF, weighted
*     by the reading's four instants (signal release and sample at 0 and
*     40 us, zero release and sample at 57 and 59 us),
*   - the switch's kT/C frozen on we at each release, sqrt(kT C_we) / C_f out,
*     for two independently reset frames, and
*   - the reference sample: the .noise spectrum of vref with its switch
*     closed, weighted by the difference of the samples that the two frames
*     freeze 57 us apart, since a frozen vref reaches out once.
* The reference path (vcm_gen, the reference switch and its capacitor, refgen
* and bias) is transistors, as in the macro. C_f and C_we are measured here
* at the corner.
*
* The open reference switch holds S1's gate 0.1 V above vcm instead of at
* avdd, as in the loop bench. With the gate at avdd vref's only DC path is
* gmin, and the operating point fails. Its pole with C_ref stays far below
* 1 Hz, where the noise integral starts.

.include $ROOT/cells/integrator.sp

.param mid = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies, reference current, bias and references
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
xrefs     pd_a pdb_a vs vth_hi vth_lo avdd avss refgen
xcm       vcm avdd avss vcm_gen
cw_vcm    vcm avss 30f

* AC test current into vcm, for C_we
itest     0       vcm    dc 0 ac 0

* ----------------------------------------------------------------------------
* Integrator on range 2
* ----------------------------------------------------------------------------
vrst      rst_on   0     0
vrstb     rst_onb  0     {vdd}
vsamp     ref_on   0     0
vsampb    ref_onb  0     {mid + 0.1}
vwide     wide_on  0     0
vwideb    wide_onb 0     {vdd}

xint      we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb
+         wide_on wide_onb avdd avss integrator

* AC test current into we, for C_f
iinj      0       we     dc 0 ac 0

* Electrode to a stiff counter node. The potentiostat's own noise is not the
* macro's, and a 1 kOhm source would add about 80 nV/rtHz at out.
vce       ce_s    0      {mid}
rce       ce_s    ce     1
rel       we      ce     1G
cel       we      ce     100p

* sample-and-hold tracking, comparators in reset
vtrk      trk_on  0      {vdd}
vtrkb     trk_onb 0      0
vbot      bot_on  0      {vdd}
xsh       out held trk_on trk_onb bot_on avdd avss sample_hold
vstrb     strb_a  0      0
xhi       out vth_hi strb_a hi avdd avss comp_hi
xlo       vth_lo out strb_a lo avdd avss comp_lo

* Holds out at mid-supply at DC, where the open reset leaves it undefined
vhold     hold_s  0      {mid}
lhold     hold_s  out    1e6

* corner temperature for kT
btemp     temp_c  0      v = temper

.control
set num_threads=1

op
let kt = 1.380649e-23 * (v(temp_c) + 273.15)
set kt = $&kt
let rail = v(avdd_s)
set rail = $&rail
let open_gate = v(ref_onb)
set open_gate = $&open_gate

* ----------------------------------------------------------------------------
* C_f at 10 kHz, then C_we from a move of vref with its switch closed
* ----------------------------------------------------------------------------
alter @iinj[acmag] = 1
ac lin 1 10k 10k
let cf = 1 / (2 * pi * 1e4 * abs(v(out)))
set cf = $&cf
alter @iinj[acmag] = 0

alter vsamp dc = $rail
alter vsampb dc = 0
alter @itest[acmag] = 1
op
ac lin 1 10k 10k
let cwe = $cf * (abs(v(out) / v(xint.vref)) - 1)
set cwe = $&cwe
alter @itest[acmag] = 0
let cf_pf = $cf * 1e12
let cwe_pf = cwe * 1e12
echo "cf_pf = $&cf_pf"
echo "cwe_pf = $&cwe_pf"

* ----------------------------------------------------------------------------
* Reference sample: vref tracking vcm, difference of two samples 57 us apart
* ----------------------------------------------------------------------------
noise v(xint.vref) iinj dec 20 1 100meg 1
setplot previous
let w = 2 * pi * frequency
let weighted = onoise_spectrum^2 * 2 * (1 - cos(w * 57u))
let power = integ(weighted)
let ref_var = power[length(power) - 1]
set ref_var = $&ref_var
let ref_uv = sqrt(ref_var) * 1e6
let total = integ(onoise_spectrum^2)
let vref_uv = sqrt(total[length(total) - 1]) * 1e6
echo "vref_total_uv = $&vref_uv"
echo "ref_part_uv = $&ref_uv"

* ----------------------------------------------------------------------------
* Integrating state, vref frozen, weighted by the zero-signal difference
* ----------------------------------------------------------------------------
alter vsamp dc = 0
alter vsampb dc = $open_gate
op
noise v(out) iinj dec 20 1 100meg 1

setplot previous
let w = 2 * pi * frequency
let re = 1 - cos(w * 40u) - cos(w * 57u) + cos(w * 59u)
let im = 0 - sin(w * 40u) - sin(w * 57u) + sin(w * 59u)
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
let out_uv = sqrt($noise_var + reset_var + $ref_var) * 1e6
echo "out_uv = $&out_uv"
echo "noise estimate: .noise of the integrating state weighted by the zero-signal difference, kT C_we frozen in each of two frames, and the reference sample of each frame"
.endc

.end
