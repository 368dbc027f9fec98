vref: held reference through a range 1 and a range 2 frame
* ============================================================================
* vref.sp  Move of vref between the release and the sample
* ============================================================================
* Each lane runs one frame from a settled reset, with its own bias, vcm
* network and electrode. vcm is a DC source through 10 MOhm with 25 pF, as
* slow as the macro's vcm generator, so any charge that the reference switch
* returns to vcm stays there through the frame. Range 2 integrates 45.54 nA,
* the step's range 2 current, because 250 nA would drive out past avss in 40
* cycles. 2 us after the release a 25 nA pulse of 1 us moves vcm by 1 mV,
* so a reference switch that stays closed through the frame shows as a
* move of vref of about 1 mV; held, vref must move by at most 10 uV.

.param tclk  = 1u
.param trel  = 10u
.param edge  = 1n

* ---------------------------------------------------------------------------
* One lane: bias, vcm, electrode, integrator, drivers and hold
* ---------------------------------------------------------------------------
.subckt lane rst trk avdd avss current = 250n
iref  avdd iref 1u
xbias iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss bias

vcm_s vcm_s 0 {vdd / 2}
rcm   vcm_s vcm 10meg
ccm   vcm   0 25p
ikick 0     vcm pwl(0 0 {trel + 2u} 0 {trel + 2u + edge} 25n {trel + 3u} 25n {trel + 3u + edge} 0)
vvs   vs    0 {vdd / 2}

* The levels come through 1 kOhm, as from the controller's output cells,
* because the extracted drivers' coupling to ideal sources stalled ngspice.
vwide wide_c 0 0
rwide wide_c wide 1k
vstrb strb_c 0 0
rstrb strb_c strb 1k
vpd   pd_c  0 0
rpd   pd_c  pd 1k
xdrv  rst wide trk strb pd rst_on rst_onb ref_on ref_onb wide_on wide_onb trk_on
+     trk_onb bot_on strb_a pd_a pdb_a avdd avss drivers

xint  we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb wide_on wide_onb
+     avdd avss integrator
xsh   out held trk_on trk_onb bot_on avdd avss sample_hold
cadc  held 0 200f

* counter node held by a DC source through 1 kOhm
vcnt  counter_drive 0 {vdd / 2}
rcnt  counter_drive counter 1k
rel   we counter 1G
cel   we counter 100p
iel   counter we {current}
.ends lane

* ---------------------------------------------------------------------------
* Supplies and controller levels
* ---------------------------------------------------------------------------
vdd   avdd  0 {vdd}
vss   avss  0 0

* range 1: N = 5
vrst1 rst1  0 pwl(0 {dvdd} {trel} {dvdd} {trel + edge} 0
+                {trel + 6 * tclk} 0 {trel + 6 * tclk + edge} {dvdd})
vtrk1 trk1  0 pwl(0 0 {trel - 5 * tclk} 0 {trel - 5 * tclk + edge} {dvdd}
+                {trel + 5 * tclk} {dvdd} {trel + 5 * tclk + edge} 0)
x1    rst1 trk1 avdd avss lane current = 250n

* range 2: N = 40
vrst2 rst2  0 pwl(0 {dvdd} {trel} {dvdd} {trel + edge} 0
+                {trel + 41 * tclk} 0 {trel + 41 * tclk + edge} {dvdd})
vtrk2 trk2  0 pwl(0 0 {trel - 5 * tclk} 0 {trel - 5 * tclk + edge} {dvdd}
+                {trel + 40 * tclk} {dvdd} {trel + 40 * tclk + edge} 0)
x2    rst2 trk2 avdd avss lane current = 45.54n

* ---------------------------------------------------------------------------
* Tracking of C_ref
* ---------------------------------------------------------------------------
* A closed copy of the reference switch's S1 on a copy of C_ref (30 pF), its vcm
* side stepped by 10 mV
vtrk  track_b 0 pwl(0 {vdd / 2} 1u {vdd / 2} {1u + edge} {vdd / 2 + 10m})
xtrk  track_a avss track_b track_b sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xct1  track_a avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xct2  track_a avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xct3  track_a avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xct4  track_a avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xct5  track_a avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xct6  track_a avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.include $ROOT/cells/integrator.sp

.options reltol=1e-5 abstol=1e-14 vntol=1e-8 chgtol=1e-18 method=gear
.control
save v(x1.xint.vref) v(x2.xint.vref) v(x1.vcm) v(x2.vcm) v(x1.out) v(x2.out)
save v(x1.ref_on) v(x1.ref_onb) v(x1.rst_on) v(x1.rst_onb) v(avdd) v(track_a)
tran 1n 51u 0 5n
let vhalf = v(avdd)[0] / 2
* release at 10 us, as trel above
let trel = 10u
let t10  = trel + 10n
let ts1  = trel + 5u
let ts2  = trel + 40u
let tpre = trel - 50n
let tpost = trel + 50n

* vref and vcm across the release, and vref at the sample
meas tran ref1_pre   find v(x1.xint.vref) at=$&tpre
meas tran ref1_post  find v(x1.xint.vref) at=$&tpost
meas tran ref2_pre   find v(x2.xint.vref) at=$&tpre
meas tran ref2_post  find v(x2.xint.vref) at=$&tpost
meas tran cm1_pre    find v(x1.vcm) at=$&tpre
meas tran cm1_post   find v(x1.vcm) at=$&tpost
meas tran cm2_pre    find v(x2.vcm) at=$&tpre
meas tran cm2_post   find v(x2.vcm) at=$&tpost
meas tran ref1_start find v(x1.xint.vref) at=$&t10
meas tran ref1_end   find v(x1.xint.vref) at=$&ts1
meas tran ref2_start find v(x2.xint.vref) at=$&t10
meas tran ref2_end   find v(x2.xint.vref) at=$&ts2
meas tran out1_start find v(x1.out) at=$&t10
meas tran out1_end   find v(x1.out) at=$&ts1
meas tran out2_start find v(x2.out) at=$&t10
meas tran out2_end   find v(x2.out) at=$&ts2

* phase edges at the release
meas tran t_ref_on   when v(x1.ref_on)=$&vhalf fall=1
meas tran t_ref_onb  when v(x1.ref_onb)=$&vhalf rise=1
meas tran t_rst_on   when v(x1.rst_on)=$&vhalf fall=1
meas tran t_rst_onb  when v(x1.rst_onb)=$&vhalf rise=1

* tracking time constant, 63 % of the 10 mV step
let v63 = vhalf + 6.32m
meas tran t_track    when v(track_a)=$&v63 rise=1

let move1_uv = abs(ref1_end - ref1_start) * 1e6
let move2_uv = abs(ref2_end - ref2_start) * 1e6
let vref_move_uv = move1_uv
if move2_uv > vref_move_uv
  let vref_move_uv = move2_uv
end
let jump1_uv = abs(ref1_post - ref1_pre) * 1e6
let jump2_uv = abs(ref2_post - ref2_pre) * 1e6
let vref_jump_uv = jump1_uv
if jump2_uv > vref_jump_uv
  let vref_jump_uv = jump2_uv
end
let kick1_uv = abs(cm1_post - cm1_pre) * 1e6
let kick2_uv = abs(cm2_post - cm2_pre) * 1e6
let vcm_kick_uv = kick1_uv
if kick2_uv > vcm_kick_uv
  let vcm_kick_uv = kick2_uv
end
let ref_tau_us = (t_track - 1u) * 1e6
let swing1_mv = (out1_end - out1_start) * 1000
let swing2_mv = (out2_end - out2_start) * 1000

let ref_open = t_ref_on
if t_ref_onb > ref_open
  let ref_open = t_ref_onb
end
let rst_open = t_rst_on
if t_rst_onb < rst_open
  let rst_open = t_rst_onb
end
let ref_lead_ns = (rst_open - ref_open) * 1e9
let rst_delay_ns = (rst_open - trel) * 1e9

echo "vref_move_uv = $&vref_move_uv"
echo "vref_move_range1_uv = $&move1_uv"
echo "vref_move_range2_uv = $&move2_uv"
echo "vref_jump_uv = $&vref_jump_uv"
echo "vcm_kick_uv = $&vcm_kick_uv"
echo "ref_tau_us = $&ref_tau_us"
echo "swing_range1_mv = $&swing1_mv"
echo "swing_range2_mv = $&swing2_mv"
echo "ref_lead_ns = $&ref_lead_ns"
echo "rst_delay_ns = $&rst_delay_ns"
.endc
.end
