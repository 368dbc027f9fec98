ota_dc: OTA and bias block bench
* ============================================================================
* ota_dc.sp  OTA Gm, output current, swing, supply and wake-up
* ============================================================================

* Gear integration: trapezoidal steps ring by 1 % on the supply current and
* would mask the wake-up settling.
.option method=gear

.param vcm = {vdd/2}

* ----------------------------------------------------------------------------
* Supplies and controls
* ----------------------------------------------------------------------------
vdd_ota   avdd_s  0      {vdd}
rdd_ota   avdd_s  avdd   1
vdd_bias  bdd_s   0      {vdd}
rdd_bias  bdd_s   bdd    1
vss       avss    0      0

* pd_a falls at 2 us in the transient; the DC analyses run with pd_a low
vpd       pd_s    0      dc 0 pwl(0 {vdd} 2u {vdd} 2.002u 0)
rpd       pd_s    pd_a   1k
vpdb      pdb_s   0      dc {vdd} pwl(0 0 2u 0 2.002u {vdd})
rpdb      pdb_s   pdb_a  1k

* ----------------------------------------------------------------------------
* Reference current from a bench PMOS mirror on its own supply
* ----------------------------------------------------------------------------
vref_sup  ref_sup 0      {vdd}
iref_set  ref_dio 0      1u
xbp_dio   ref_dio ref_dio ref_sup ref_sup sky130_fd_pr__pfet_01v8 w=4 l=2
+         ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_out   iref    ref_dio ref_sup ref_sup sky130_fd_pr__pfet_01v8 w=4 l=2
+         ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
xbias     iref pd_a pdb_a vbn vbnc vbp vbpc bdd avss bias
xdut      inp inn out vbn vbnc vbp vbpc avdd avss ota

* ----------------------------------------------------------------------------
* Inputs and output
* ----------------------------------------------------------------------------
vcm_s     inp_s   0      {vcm}
rinp      inp_s   inp    1k
vdiff     inn_s   inp_s  0
rinn      inn_s   inn    1k
vout      out_s   0      {vcm}
rout      out_s   out    1

.control
set num_threads=1

* power-down current and wake-up, from a transient
tran 10n 12u
meas tran idd_ota_pd avg i(vdd_ota) from=1.0u to=1.9u
meas tran idd_bias_pd avg i(vdd_bias) from=1.0u to=1.9u
meas tran idd_ota_on avg i(vdd_ota) from=11u to=12u
let pd_na = abs(idd_ota_pd + idd_bias_pd) * 1e9
echo "pd_na = $&pd_na"
let deviation = abs(i(vdd_ota) / idd_ota_on - 1)
meas tran t_settle when deviation=0.01 cross=last
let wake_us = (t_settle - 2u) * 1e6
echo "wake_us = $&wake_us"

* operating point and supply current
op
let vdd_v = v(avdd_s)
set vdd_v = $&vdd_v
let v_hi = 1.4 / 1.8 * vdd_v + 0.05
let v_lo = 0.4 / 1.8 * vdd_v - 0.05
let v_mid = vdd_v / 2
set v_hi = $&v_hi
set v_lo = $&v_lo
set v_mid = $&v_mid
let idd_ota_ua = -i(vdd_ota) * 1e6
let idd_bias_ua = -i(vdd_bias) * 1e6
echo "idd_ota_ua = $&idd_ota_ua"
echo "idd_bias_ua = $&idd_bias_ua"
print v(vbn) v(vbnc) v(vbp) v(vbpc) v(xdut.tail) v(xdut.fold_l) v(xdut.fold_r) v(xdut.mir) v(xdut.bot_l) v(xdut.bot_r) v(xdut.dio_l)

* Gm and systematic offset at out = vcm
dc vdiff -5m 5m 0.1m
let iout = i(vout)
meas dc vos when iout=0
set vos = $&vos
let offset_mv = abs(vos) * 1e3
echo "offset_mv = $&offset_mv"
let gm_vec = deriv(iout)
meas dc gm_at find gm_vec when iout=0
let gm_ms = abs(gm_at) * 1e3
echo "gm_ms = $&gm_ms"

* output current both ways, against input overdrive, at vcm
dc vdiff -0.3 0.3 0.01
let iout = i(vout)
meas dc isrc_100 find iout at=-0.1
meas dc isnk_100 find iout at=0.1
meas dc isrc_300 find iout at=-0.3
meas dc isnk_300 find iout at=0.3
let isrc_ua = isrc_100 * 1e6
let isnk_ua = -isnk_100 * 1e6
let isrc_max_ua = isrc_300 * 1e6
let isnk_max_ua = -isnk_300 * 1e6
echo "isrc_ua = $&isrc_ua"
echo "isnk_ua = $&isnk_ua"
echo "isrc_max_ua = $&isrc_max_ua"
echo "isnk_max_ua = $&isnk_max_ua"

* and at the window edge each direction drives toward, 100 mV overdrive
alter vout dc = $v_hi
dc vdiff -0.1 0.1 0.2
let isrc_hi_ua = i(vout)[0] * 1e6
echo "isrc_hi_ua = $&isrc_hi_ua"
alter vout dc = $v_lo
dc vdiff -0.1 0.1 0.2
let isnk_lo_ua = -i(vout)[1] * 1e6
echo "isnk_lo_ua = $&isnk_lo_ua"

* open-loop gain against output voltage, Gm from a 1 mV input step
alter vdiff dc = $vos
dc vout 0.1 1.7 5m
set null_plot = $curplot
let vin_step = $vos + 1m
alter vdiff dc = $&vin_step
dc vout 0.1 1.7 5m
let gout = abs(deriv({$null_plot}.i(vout)))
let gm_out = abs(i(vout) - {$null_plot}.i(vout)) / 1m
let gain_db = db(gm_out / (gout + 1e-15))
meas dc gain_mid_db find gain_db at=$v_mid
meas dc gain_lo_db find gain_db at=$v_lo
meas dc gain_hi_db find gain_db at=$v_hi
echo "gain_mid_db = $&gain_mid_db"
echo "gain_lo_db = $&gain_lo_db"
echo "gain_hi_db = $&gain_hi_db"
meas dc swing_lo when gain_db=60 rise=1
meas dc swing_hi when gain_db=60 fall=last
echo "out_lo_v = $&swing_lo"
echo "out_hi_v = $&swing_hi"
.endc

.end
