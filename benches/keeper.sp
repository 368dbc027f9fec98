keeper: sleep keeper on its electrode load at -1 uA, 0 and +1 uA
* ============================================================================
* keeper.sp  Sleep keeper holding we through the closed reset switch
* ============================================================================
* Each copy starts from the awake state, with out and we held at vdd/2 as the
* reset loop leaves them and the keeper's gates parked. pd_a rises at 1 us and
* the sleep lasts 2 ms. iel is the current of the outer copies, so --at iel=3n
* repeats the bench at a small current.

.param half  = {vdd / 2}
.param start = 1u
.param stop  = {start + 2m}
.param iel   = 1u

* ---------------------------------------------------------------------------
* Supplies and power-down levels
* ---------------------------------------------------------------------------
Vavdd  avdd  0 {vdd}
Vidle  avdd0 0 {vdd}
Vwake  avdd1 0 {vdd}
Vpd    pd_a  0 PWL(0 0     {start} 0     {start + 10n} {vdd})
Vpdb   pdb_a 0 PWL(0 {vdd} {start} {vdd} {start + 10n} 0)
Vhalf  vhalf 0 {half}
Vawake awake 0 {vdd}

* ---------------------------------------------------------------------------
* Electrode
* ---------------------------------------------------------------------------
.subckt electrode we vhalf
Rcounter vhalf counter 1k
Rel      we    counter 1G
Cel      we    counter 100p
.ends electrode

* ---------------------------------------------------------------------------
* Keepers, reset switch and electrode at -1 uA, 0 and +1 uA
* vcm and vs carry their decoupling, 16 pF and 8 pF, as in refgen
* ---------------------------------------------------------------------------
xneg  out_n cm_n vs_n pd_a pdb_a avdd  0 keeper
Ccm_n cm_n 0 16p
Cvs_n vs_n 0 8p
Rsw_n out_n we_n 3k
xel_n we_n vhalf electrode
Iel_n we_n 0 {iel}

xzero out_z cm_z vs_z pd_a pdb_a avdd0 0 keeper
Ccm_z cm_z 0 16p
Cvs_z vs_z 0 8p
Rsw_z out_z we_z 3k
xel_z we_z vhalf electrode

xpos  out_p cm_p vs_p pd_a pdb_a avdd  0 keeper
Ccm_p cm_p 0 16p
Cvs_p vs_p 0 8p
Rsw_p out_p we_p 3k
xel_p we_p vhalf electrode
Iel_p 0 we_p {iel}

* awake copy with out held by the stand-in for the OTA
xwake out_w cm_w vs_w 0 awake avdd1 0 keeper
Vota  out_w 0 {half}
Vcm_w cm_w 0 {half}
Vvs_w vs_w 0 {half}

.ic v(we_n)={half} v(out_n)={half} v(we_z)={half} v(out_z)={half}
+   v(we_p)={half} v(out_p)={half} v(cm_n)={half} v(cm_z)={half} v(cm_p)={half}
+   v(vs_n)={half} v(vs_z)={half} v(vs_p)={half}

.tran 1u {stop}
.save v(we_n) v(we_z) v(we_p) v(vhalf) v(avdd) i(vidle) i(vwake)

.control
run

* worst distance from vdd/2 and forward bias beyond either rail
let half = v(vhalf)[0]
let rail = v(avdd)[0]
meas tran max_n max v(we_n) from=1u
meas tran min_n min v(we_n) from=1u
meas tran max_z max v(we_z) from=1u
meas tran min_z min v(we_z) from=1u
meas tran max_p max v(we_p) from=1u
meas tran min_p min v(we_p) from=1u
let top_nz = (max_n + max_z + abs(max_n - max_z)) / 2
let top    = (top_nz + max_p + abs(top_nz - max_p)) / 2
let bot_nz = (min_n + min_z - abs(min_n - min_z)) / 2
let bottom = (bot_nz + min_p - abs(bot_nz - min_p)) / 2
let above  = top - half
let below  = half - bottom
let keep_we_mv = 1000 * (above + below + abs(above - below)) / 2
let over   = (top - rail + abs(top - rail)) / 2
let under  = (-bottom + abs(bottom)) / 2
let keep_forward_mv = 1000 * (over + under + abs(over - under)) / 2

* drift over the last millisecond
meas tran mid_n find v(we_n) at=1.001m
meas tran end_n find v(we_n) at=2.001m
meas tran mid_z find v(we_z) at=1.001m
meas tran end_z find v(we_z) at=2.001m
meas tran mid_p find v(we_p) at=1.001m
meas tran end_p find v(we_p) at=2.001m
let drift_n = abs(end_n - mid_n)
let drift_z = abs(end_z - mid_z)
let drift_p = abs(end_p - mid_p)
let drift_nz = (drift_n + drift_z + abs(drift_n - drift_z)) / 2
let keep_drift_mv = 1000 * (drift_nz + drift_p + abs(drift_nz - drift_p)) / 2

* supply currents
meas tran idle avg i(vidle) from=1.001m to=2.001m
meas tran wake avg i(vwake) from=1.001m to=2.001m
let keep_iq_na    = -1e9 * idle
let keep_awake_na = -1e9 * wake

echo "keep_we_mv = $&keep_we_mv"
echo "keep_forward_mv = $&keep_forward_mv"
echo "keep_drift_mv = $&keep_drift_mv"
echo "keep_iq_na = $&keep_iq_na"
echo "keep_awake_na = $&keep_awake_na"
.endc
.end
