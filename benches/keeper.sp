keeper: sleep servo on its electrode load from -1 uA to +1 uA
* ============================================================================
* keeper.sp  Sleep servo holding we at vcm through the closed reset switch
* ============================================================================
* Each copy starts awake, with out held at vdd/2 by a stand-in for the OTA
* and vs held by its gated string. pd_a rises at 10 us, the stand-in lets go
* and the sleep lasts 2 ms. Five copies carry -1 uA, -250 nA, 0, +250 nA and
* +1 uA (positive into we), each with a vcm_gen of its own and a keeper
* supply of its own, so every keeper's current is read alone. Three more
* copies on a stiff vcm take a 1 mV step of vcm once they have settled, for
* the loop's damping: the worst overshoot is turned into a phase margin as
* for a second-order loop, and no overshoot reads as 75 degrees.

.param half  = {vdd / 2}
.param start = 10u
.param tstep = {start + 2.5m}

* ----------------------------------------------------------------------------
* Supplies and power-down levels
* ----------------------------------------------------------------------------
Vgen   avdd_g 0 {vdd}
Vhalf  vhalf  0 {half}
Vpd    pd_a   0 PWL(0 0     {start} 0     {start + 10n} {vdd})
Vpdb   pdb_a  0 PWL(0 {vdd} {start} {vdd} {start + 10n} 0)
Vawake awake  0 {vdd}
Vhold  hold   0 PWL(0 1 {start} 1 {start + 10n} 0)
Vcm    vcm_x  0 PWL(0 {half} {tstep} {half} {tstep + 10n} {half + 1m})
.model sbench sw vt=0.5 vh=0.1 ron=100 roff=1e15

* ----------------------------------------------------------------------------
* Electrode, reset switch and the awake state around one keeper
* ----------------------------------------------------------------------------
* The counter node is held at vdd/2 through 1 kOhm. 20 pF stands for the
* integrator's own capacitance on out. The vs string of refgen is gated off
* in sleep, so it is drawn here as its 0.9 MOhm tap behind a switch.
.subckt lane out we vcm avdd pd_a pdb_a hold vhalf
xkeep  out vcm vs pd_a pdb_a avdd 0 keeper
Cint   out 0 20p
Rsw    out we 3k
Rcount vhalf counter 1k
Rel    we counter 1G
Cel    we counter 100p
Sota   vhalf out hold 0 sbench
Rvs    vhalf vs_str 900k
Svs    vs_str vs hold 0 sbench
Cvs    vs 0 8p
.ends lane

* ----------------------------------------------------------------------------
* Copies on their own vcm
* ----------------------------------------------------------------------------
Vk_n1    avdd_n1 0 {vdd}
xgen_n1  vcm_n1  avdd_g 0 vcm_gen
xn1      out_n1  we_n1  vcm_n1  avdd_n1  pd_a pdb_a hold vhalf lane
Iel_n1   we_n1   0 1u

Vk_n2    avdd_n2 0 {vdd}
xgen_n2  vcm_n2  avdd_g 0 vcm_gen
xn2      out_n2  we_n2  vcm_n2  avdd_n2  pd_a pdb_a hold vhalf lane
Iel_n2   we_n2   0 250n

Vk_z     avdd_z  0 {vdd}
xgen_z   vcm_z   avdd_g 0 vcm_gen
xz       out_z   we_z   vcm_z   avdd_z   pd_a pdb_a hold vhalf lane

Vk_p2    avdd_p2 0 {vdd}
xgen_p2  vcm_p2  avdd_g 0 vcm_gen
xp2      out_p2  we_p2  vcm_p2  avdd_p2  pd_a pdb_a hold vhalf lane
Iel_p2   0       we_p2  250n

Vk_p1    avdd_p1 0 {vdd}
xgen_p1  vcm_p1  avdd_g 0 vcm_gen
xp1      out_p1  we_p1  vcm_p1  avdd_p1  pd_a pdb_a hold vhalf lane
Iel_p1   0       we_p1  1u

* ----------------------------------------------------------------------------
* Step copies on a stiff vcm
* ----------------------------------------------------------------------------
xsn      out_sn  we_sn  vcm_x   avdd_g   pd_a pdb_a hold vhalf lane
Iel_sn   we_sn   0 1u
xsz      out_sz  we_sz  vcm_x   avdd_g   pd_a pdb_a hold vhalf lane
xsp      out_sp  we_sp  vcm_x   avdd_g   pd_a pdb_a hold vhalf lane
Iel_sp   0       we_sp  1u

* ----------------------------------------------------------------------------
* Awake copy, out held by the stand-in for the OTA
* ----------------------------------------------------------------------------
Vk_w     avdd_w  0 {vdd}
xwake    out_w   vcm_x  vs_w 0 awake avdd_w 0 keeper
Vota     out_w   0 {half} ac 1
Vvs_w    vs_w    0 {half}

* vcm is a gigaohm node, and the default gmin of 1e-12 S across its
* junctions would move it by millivolts (doc/notes/leak-gmin.md)
.options gmin=1e-15

.control
let t_on = 10u
let t_mid = 1.01m
let t_end = 2.01m
let t_step = 2.51m
let t_stop = 8.01m

* capacitance the awake keeper adds to out
ac lin 1 1meg 1meg
let keep_out_ff = 1e15 * abs(imag(i(vota))) / (2 * pi * 1meg)
echo "keep_out_ff = $&keep_out_ff"

tran 1u 8.01m 0 5u

* distance from vcm at the end of the sleep
let d_n1 = v(we_n1) - v(vcm_n1)
meas tran e_n1 find d_n1 at=$&t_end
let d_n2 = v(we_n2) - v(vcm_n2)
meas tran e_n2 find d_n2 at=$&t_end
let d_z = v(we_z) - v(vcm_z)
meas tran e_z find d_z at=$&t_end
let d_p2 = v(we_p2) - v(vcm_p2)
meas tran e_p2 find d_p2 at=$&t_end
let d_p1 = v(we_p1) - v(vcm_p1)
meas tran e_p1 find d_p1 at=$&t_end
let err = vector(5)
let err[0] = abs(e_n1)
let err[1] = abs(e_n2)
let err[2] = abs(e_z)
let err[3] = abs(e_p2)
let err[4] = abs(e_p1)
let keep_we_mv = 1000 * vecmax(err)
let keep_we_1u_mv = 500 * (abs(e_n1) + abs(e_p1) + abs(abs(e_n1) - abs(e_p1)))
let keep_we_250n_mv = 500 * (abs(e_n2) + abs(e_p2) + abs(abs(e_n2) - abs(e_p2)))
let keep_we_0_mv = 1000 * abs(e_z)

* move over the last millisecond
meas tran m_n1 find v(we_n1) at=$&t_mid
meas tran m_n2 find v(we_n2) at=$&t_mid
meas tran m_z  find v(we_z)  at=$&t_mid
meas tran m_p2 find v(we_p2) at=$&t_mid
meas tran m_p1 find v(we_p1) at=$&t_mid
meas tran f_n1 find v(we_n1) at=$&t_end
meas tran f_n2 find v(we_n2) at=$&t_end
meas tran f_z  find v(we_z)  at=$&t_end
meas tran f_p2 find v(we_p2) at=$&t_end
meas tran f_p1 find v(we_p1) at=$&t_end
let drift = vector(5)
let drift[0] = abs(f_n1 - m_n1)
let drift[1] = abs(f_n2 - m_n2)
let drift[2] = abs(f_z - m_z)
let drift[3] = abs(f_p2 - m_p2)
let drift[4] = abs(f_p1 - m_p1)
let keep_drift_mv = 1000 * vecmax(drift)

* entry excursion and forward bias beyond either rail
meas tran hi_n1 max v(we_n1) from=$&t_on to=$&t_end
meas tran lo_n1 min v(we_n1) from=$&t_on to=$&t_end
meas tran hi_p1 max v(we_p1) from=$&t_on to=$&t_end
meas tran lo_p1 min v(we_p1) from=$&t_on to=$&t_end
meas tran hi_n2 max v(we_n2) from=$&t_on to=$&t_end
meas tran lo_n2 min v(we_n2) from=$&t_on to=$&t_end
meas tran hi_p2 max v(we_p2) from=$&t_on to=$&t_end
meas tran lo_p2 min v(we_p2) from=$&t_on to=$&t_end
let high = vector(4)
let high[0] = hi_n1
let high[1] = hi_p1
let high[2] = hi_n2
let high[3] = hi_p2
let low = vector(4)
let low[0] = lo_n1
let low[1] = lo_p1
let low[2] = lo_n2
let low[3] = lo_p2
let top = vecmax(high)
let bottom = vecmin(low)
let rail = v(avdd_g)[0]
let above = top - v(vhalf)[0]
let below = v(vhalf)[0] - bottom
let keep_entry_mv = 500 * (above + below + abs(above - below))
let over_rail = (top - rail + abs(top - rail)) / 2
let under_rail = (abs(bottom) - bottom) / 2
let keep_forward_mv = 500 * (over_rail + under_rail + abs(over_rail - under_rail))

* vcm kicked by the keeper's gates at the sleep entry
meas tran v0_n1 find v(vcm_n1) at=$&t_on
meas tran v0_z  find v(vcm_z)  at=$&t_on
meas tran v0_p1 find v(vcm_p1) at=$&t_on
meas tran vf_n1 find v(vcm_n1) at=$&t_end
meas tran vf_z  find v(vcm_z)  at=$&t_end
meas tran vf_p1 find v(vcm_p1) at=$&t_end
let kick = vector(3)
let kick[0] = abs(vf_n1 - v0_n1)
let kick[1] = abs(vf_z - v0_z)
let kick[2] = abs(vf_p1 - v0_p1)
let keep_vcm_uv = 1e6 * vecmax(kick)

* supply currents, stationary
meas tran i_z  avg i(Vk_z)  from=1.51m to=$&t_end
meas tran i_n2 avg i(Vk_n2) from=1.51m to=$&t_end
meas tran i_p2 avg i(Vk_p2) from=1.51m to=$&t_end
meas tran i_n1 avg i(Vk_n1) from=1.51m to=$&t_end
meas tran i_p1 avg i(Vk_p1) from=1.51m to=$&t_end
meas tran i_w  avg i(Vk_w)  from=1.51m to=$&t_end
let keep_iq_na = -1e9 * i_z
let keep_n250_na = -1e9 * i_n2 - 250
let keep_p250_na = -1e9 * i_p2
let keep_n1u_na = -1e9 * i_n1 - 1000
let keep_p1u_na = -1e9 * i_p1
let keep_awake_na = -1e9 * i_w

* damping of the 1 mV step of vcm
meas tran b_sn find v(we_sn) at=$&t_step
meas tran b_sz find v(we_sz) at=$&t_step
meas tran b_sp find v(we_sp) at=$&t_step
meas tran q_sn find v(we_sn) at=$&t_stop
meas tran q_sz find v(we_sz) at=$&t_stop
meas tran q_sp find v(we_sp) at=$&t_stop
meas tran k_sn max v(we_sn) from=$&t_step to=$&t_stop
meas tran k_sz max v(we_sz) from=$&t_step to=$&t_stop
meas tran k_sp max v(we_sp) from=$&t_step to=$&t_stop
let over = vector(3)
let over[0] = (k_sn - q_sn) / (q_sn - b_sn)
let over[1] = (k_sz - q_sz) / (q_sz - b_sz)
let over[2] = (k_sp - q_sp) / (q_sp - b_sp)
let worst = vecmax(over)
let os = (worst + 1e-4 + abs(worst - 1e-4)) / 2
let zeta = -ln(os) / sqrt(pi^2 + ln(os)^2)
let keep_overshoot_pct = 100 * vecmax(over)
let keep_pm_deg = 180 / pi * atan(2 * zeta / sqrt(sqrt(1 + 4 * zeta^4) - 2 * zeta^2))

echo "keep_we_mv = $&keep_we_mv"
echo "keep_we_1u_mv = $&keep_we_1u_mv"
echo "keep_we_250n_mv = $&keep_we_250n_mv"
echo "keep_we_0_mv = $&keep_we_0_mv"
echo "keep_drift_mv = $&keep_drift_mv"
echo "keep_entry_mv = $&keep_entry_mv"
echo "keep_forward_mv = $&keep_forward_mv"
echo "keep_vcm_uv = $&keep_vcm_uv"
echo "keep_iq_na = $&keep_iq_na"
echo "keep_n250_na = $&keep_n250_na"
echo "keep_p250_na = $&keep_p250_na"
echo "keep_n1u_na = $&keep_n1u_na"
echo "keep_p1u_na = $&keep_p1u_na"
echo "keep_awake_na = $&keep_awake_na"
echo "keep_overshoot_pct = $&keep_overshoot_pct"
echo "keep_pm_deg = $&keep_pm_deg"
.endc
.end
