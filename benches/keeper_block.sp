keeper_block: out against vcm in a stationary sleep at -1 uA and +1 uA
* ============================================================================
* keeper_block.sp  out held at vcm in sleep, one keeper a current
* ============================================================================
* Two copies of the keeper, one a sign of the electrode current, on a DC vcm
* at vdd/2 that stands for vcm_gen. Each starts awake with out held at vdd/2
* by a stand-in for the OTA and vs held by its gated string. pd_a rises at
* 10 us, the stand-in lets go and the sleep lasts 2 ms, which is stationary
* at 1 uA, where the output pole sits near 20 kHz. The figure is the largest
* distance of out from vcm over the last half millisecond, so a ringing
* loop reads its peak.

.param half  = {vdd / 2}
.param start = 10u

* ----------------------------------------------------------------------------
* Supply, vcm and controller levels
* ----------------------------------------------------------------------------
Vdd   avdd  0 {vdd}
Vcm   vcm   0 {half}
Vhalf vhalf 0 {half}
Vpd   pd_a  0 PWL(0 0     {start} 0     {start + 10n} {vdd})
Vpdb  pdb_a 0 PWL(0 {vdd} {start} {vdd} {start + 10n} 0)
Vhold hold  0 PWL(0 1 {start} 1 {start + 10n} 0)
.model sbench sw vt=0.5 vh=0.1 ron=100 roff=1e15

* ----------------------------------------------------------------------------
* Electrode, reset switch and the awake state around one keeper
* ----------------------------------------------------------------------------
* The counter node is held at vdd/2 through 1 kOhm. 20 pF stands for the
* integrator's own capacitance on out, and 3 kOhm for the closed reset
* switch. The vs string of refgen is gated off in sleep, so it is drawn here
* as its 0.9 MOhm tap behind a switch, with its 8 pF of decoupling.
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
* Copies at -1 uA and +1 uA (positive into we)
* ----------------------------------------------------------------------------
xneg   out_n we_n vcm avdd pd_a pdb_a hold vhalf lane
Iel_n  we_n  0 1u
xpos   out_p we_p vcm avdd pd_a pdb_a hold vhalf lane
Iel_p  0     we_p 1u

* the battery and the compensation node are nanoampere nodes
.options gmin=1e-15

.control
let t_from = 1.51m
let t_end  = 2.01m

tran 1u 2.01m 0 5u

meas tran hi_n max v(out_n) from=$&t_from to=$&t_end
meas tran lo_n min v(out_n) from=$&t_from to=$&t_end
meas tran hi_p max v(out_p) from=$&t_from to=$&t_end
meas tran lo_p min v(out_p) from=$&t_from to=$&t_end
meas tran ref  find v(vcm) at=$&t_end
let away = vector(4)
let away[0] = abs(hi_n - ref)
let away[1] = abs(lo_n - ref)
let away[2] = abs(hi_p - ref)
let away[3] = abs(lo_p - ref)
let keep_out_mv = 1000 * vecmax(away)

* diagnostics: each sign at the end, we against vcm, and the move over the
* last half millisecond
meas tran e_n find v(out_n) at=$&t_end
meas tran e_p find v(out_p) at=$&t_end
meas tran w_n find v(we_n) at=$&t_end
meas tran w_p find v(we_p) at=$&t_end
let keep_out_n_mv = 1000 * (e_n - ref)
let keep_out_p_mv = 1000 * (e_p - ref)
let keep_we_n_mv = 1000 * (w_n - ref)
let keep_we_p_mv = 1000 * (w_p - ref)
let span_n = hi_n - lo_n
let span_p = hi_p - lo_p
let keep_move_uv = 1e6 * (span_n + span_p + abs(span_n - span_p)) / 2

echo "keep_out_mv = $&keep_out_mv"
echo "keep_out_n_mv = $&keep_out_n_mv"
echo "keep_out_p_mv = $&keep_out_p_mv"
echo "keep_we_n_mv = $&keep_we_n_mv"
echo "keep_we_p_mv = $&keep_we_p_mv"
echo "keep_move_uv = $&keep_move_uv"
.endc
.end
