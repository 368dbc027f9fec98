vcm: level, supply step, kick, noise and start-up of the vcm generator
* ============================================================================
* vcm.sp  Level, supply step, kick, noise and start-up of vcm
* ============================================================================
* Four copies of vcm_gen, each on its own supply and with the macro's 30 fF
* of wiring. The level copy has a steady supply, the step copy a 10 mV step
* of avdd, the kick copy a 20 pF sampler load, and the start-up copy a cold
* power-on ramp. The level and step copies also carry the awake keeper's
* gates (the step copy's keeper on the stepped supply), with out and vs held
* at vdd/2 as the OTA and refgen hold them.

.param tstep = 100u

* ----------------------------------------------------------------------------
* Level and noise
* ----------------------------------------------------------------------------
Vlevel avdd_l 0 {vdd} ac 1
xlevel vcm_l avdd_l 0 vcm_gen
Cw_l   vcm_l  0 30f
Vkeep_l avdd_kl 0 {vdd}
xkeep_l out_l vcm_l vs_l 0 avdd_kl avdd_kl 0 keeper
Vout_l out_l 0 {vdd / 2}
Vvs_l  vs_l  0 {vdd / 2}

* ----------------------------------------------------------------------------
* Supply step
* ----------------------------------------------------------------------------
Vstep  avdd_s 0 PWL(0 {vdd} {tstep} {vdd} {tstep + 10n} {vdd + 10m})
xstep  vcm_s avdd_s 0 vcm_gen
Cw_s   vcm_s  0 30f
xkeep_s out_s vcm_s vs_s 0 avdd_s avdd_s 0 keeper
Vout_s out_s 0 {vdd / 2}
Vvs_s  vs_s  0 {vdd / 2}

* ----------------------------------------------------------------------------
* Sampler kick
* ----------------------------------------------------------------------------
* A 20 pF capacitor is pre-charged 1 mV away from vcm for 10 us, then shared
* with vcm through 5 kOhm for 12 us, once per 22 us. The offset alternates in
* sign, so the kicks carry no net charge and their size alone is measured.
Vkick  avdd_k 0 {vdd}
xkick  vcm_k avdd_k 0 vcm_gen
Cw_k   vcm_k  0 30f
Bpre   pre    0 V = v(vcm_k) + 1m * v(sign)
Vsign  sign   0 PWL(0u 1 21.5u 1 21.501u -1 43.5u -1 43.501u 1 65.5u 1 65.501u -1 87.5u -1
+                   87.501u 1 109.5u 1 109.501u -1 131.5u -1 131.501u 1 153.5u 1 153.501u -1
+                   175.5u -1 175.501u 1 197.5u 1 197.501u -1)
Vpre   gate_p 0 PWL(0u 1 10u 1 10.001u 0 22u 0 22.001u 1 32u 1 32.001u 0 44u 0 44.001u 1 54u 1
+                   54.001u 0 66u 0 66.001u 1 76u 1 76.001u 0 88u 0 88.001u 1 98u 1 98.001u 0
+                   110u 0 110.001u 1 120u 1 120.001u 0 132u 0 132.001u 1 142u 1 142.001u 0
+                   154u 0 154.001u 1 164u 1 164.001u 0 176u 0 176.001u 1 186u 1 186.001u 0
+                   198u 0 198.001u 1 208u 1 208.001u 0)
Vshare gate_s 0 PWL(0u 0 10.01u 0 10.011u 1 21.99u 1 21.991u 0 32.01u 0 32.011u 1 43.99u 1
+                   43.991u 0 54.01u 0 54.011u 1 65.99u 1 65.991u 0 76.01u 0 76.011u 1 87.99u 1
+                   87.991u 0 98.01u 0 98.011u 1 109.99u 1 109.991u 0 120.01u 0 120.011u 1
+                   131.99u 1 131.991u 0 142.01u 0 142.011u 1 153.99u 1 153.991u 0 164.01u 0
+                   164.011u 1 175.99u 1 175.991u 0 186.01u 0 186.011u 1 197.99u 1 197.991u 0
+                   208.01u 0 208.011u 1 219.99u 1 219.991u 0)
Spre   pre    samp gate_p 0 sbench
Sshare samp   kick gate_s 0 sbench
Rkick  kick   vcm_k 5k
Csamp  samp   0 20p
.model sbench sw vt=0.5 vh=0.1 ron=1 roff=1e15

* ----------------------------------------------------------------------------
* Cold power-on
* ----------------------------------------------------------------------------
Vramp  avdd_r 0 PWL(0 0 10u {vdd})
xramp  vcm_r avdd_r 0 vcm_gen
Cw_r   vcm_r  0 30f

* vcm is a gigaohm node, and the default gmin of 1e-12 S across its
* junctions would move it by millivolts (doc/notes/leak-gmin.md)
.options gmin=1e-15

.control
let tstep = 100u
let tkick = 22u
let tend_k = 230u

* level and supply current
op
let vcm_v = v(vcm_l)
let vcm_err_mv = 1000 * (v(vcm_l) - v(avdd_l) / 2)
echo "vcm_v = $&vcm_v"
echo "vcm_err_mv = $&vcm_err_mv"

* noise, whole and as the difference of two samples 57 us apart
noise v(vcm_l) Vlevel dec 2000 1 100meg
setplot noise1
let f = frequency
let density = onoise_spectrum * onoise_spectrum
let weight = 2 * (1 - cos(2 * pi * f * 57u))
let fast = f gt 1meg
let weight = weight * (1 - fast) + 2 * fast
let whole = integ(density)
let diff = integ(density * weight)
let last = length(f) - 1
let vcm_noise_uv = 1e6 * sqrt(whole[last])
let vcm_sample_diff_uv = 1e6 * sqrt(diff[last])
echo "vcm_noise_uv = $&vcm_noise_uv"
echo "vcm_sample_diff_uv = $&vcm_sample_diff_uv"
* density at 1 Hz, 100 Hz and 10 kHz: 2000 points a decade from 1 Hz
let vcm_nd_1hz_nv = 1e9 * onoise_spectrum[0]
let vcm_nd_100hz_nv = 1e9 * onoise_spectrum[4000]
let vcm_nd_10khz_nv = 1e9 * onoise_spectrum[8000]
echo "vcm_nd_1hz_nv = $&vcm_nd_1hz_nv"
echo "vcm_nd_100hz_nv = $&vcm_nd_100hz_nv"
echo "vcm_nd_10khz_nv = $&vcm_nd_10khz_nv"
setplot noise2
let check_uv = 1e6 * onoise_total
echo "vcm_noise_check_uv = $&check_uv"

* supply step and kicks
tran 20n 300u 0 20n
meas tran idd_avg avg i(Vlevel) from=10u to=90u
meas tran base_s find v(vcm_s) at=$&tstep
meas tran top_s max v(vcm_s) from=$&tstep to=180u
meas tran bot_s min v(vcm_s) from=$&tstep to=180u
let vcm_idd_na = -1e9 * idd_avg
let rise_s = top_s - base_s
let fall_s = base_s - bot_s
let vcm_step_uv_80us = 1e6 * (rise_s + fall_s + abs(rise_s - fall_s)) / 2
echo "vcm_idd_na = $&vcm_idd_na"
echo "vcm_step_uv_80us = $&vcm_step_uv_80us"

meas tran base_k find v(vcm_k) at=10u
meas tran top_k max v(vcm_k) from=10u to=$&tkick
meas tran end_k find v(vcm_k) at=$&tend_k
let vcm_kick_uv = 1e6 * (top_k - base_k)
let vcm_kick_fc = 1e15 * 20p * (1m - (top_k - base_k))
let vcm_kick_uv_per_fc = vcm_kick_uv / vcm_kick_fc
let vcm_kick_residue_uv = 1e6 * abs(end_k - base_k)
echo "vcm_kick_uv = $&vcm_kick_uv"
echo "vcm_kick_fc = $&vcm_kick_fc"
echo "vcm_kick_uv_per_fc = $&vcm_kick_uv_per_fc"
echo "vcm_kick_residue_uv = $&vcm_kick_residue_uv"

* start-up: the last time vcm is more than 1 mV from its final level
tran 10u 400m 0 200u
meas tran final_r avg v(vcm_r) from=380m to=400m
let away = abs(v(vcm_r) - final_r) gt 1m
meas tran last_away when away=0.5 fall=last
let vcm_start_ms = 1000 * last_away
echo "vcm_start_ms = $&vcm_start_ms"
rusage everything
.endc
.end
