loop: integrator loop gain in reset and on each feedback capacitor
* ============================================================================
* loop.sp  Integrator loop gain and phase margin
* ============================================================================
* The loop is not cut. An AC source on vcm drives the OTA's inp (vref), and
* with H = v(we)/v(vref) the loop gain is T = H/(1 - H), because the
* integrator is a follower from inp to we. This keeps every DC point, and the
* error is the OTA's common-mode gain against its differential gain. While
* the reference switch is open, vref takes the source only through the
* switch's own capacitance, which the ratio H does not mind.
*
* The open reference switch holds S1's gate 0.1 V above vcm instead of at
* avdd. With the gate at avdd, vref's only DC path was 1e-12 S of gmin, and
* the operating point of the integrating states failed at tt and ff_hot (out
* at avss, no unity-gain crossing). Near Vgs = 0 the off current anchors
* vref, and its pole with C_ref stays far below the crossing. vref against
* vcm at the crossing (ref_iso_*_db) and at DC (ref_dc_*_mv) are printed.

.include $ROOT/cells/integrator.sp

.param vcm_dc = {vdd/2}
* electrode capacitance: 100 pF, or 1 fF for the input open
.param cel    = 100p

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
* Integrator, electrode and loads
* ----------------------------------------------------------------------------
vcm_src   vcm_s   0      dc {vcm_dc} ac 1
rcm       vcm_s   vcm    1k
vvs       vs      0      {vcm_dc}

vrst      rst_on   0     {vdd}
vrstb     rst_onb  0     0
vrefon    ref_on   0     {vdd}
vrefonb   ref_onb  0     0
vwide     wide_on  0     0
vwideb    wide_onb 0     {vdd}

xint      we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb wide_on
+         wide_onb avdd avss integrator

* Electrode to a counter node held at vcm. The counter node is stiff here:
* the 1 kOhm source of the step bench would add a zero at 1.6 MHz and about
* 15 degrees of phase lead, which a stiffer potentiostat would not give.
vce       ce_s    0      {vcm_dc}
rce       ce_s    ce     1
rel       we      ce     1G
cel       we      ce     {cel}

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

* Holds out at vcm at DC while the reset is open, where nothing else sets it.
* At 1 kHz the 1 GH is over 1e12 Ohm, far above the out node's impedance.
vhold     hold_s  0      {vcm_dc}
lhold     hold_s  out    1e6

.control
set num_threads=1

op
let vdd_v = v(avdd_s)
set vdd_v = $&vdd_v
let vcm_v = v(vcm_s) + 0.1
set vcm_v = $&vcm_v

* ----------------------------------------------------------------------------
* Reset on 5 pF
* ----------------------------------------------------------------------------
ac dec 20 1 100meg
let h = v(we) / v(xint.vref)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac f_rst when loop_db=0 fall=last
meas ac ph_rst find loop_ph at=f_rst
let pm = 180 + ph_rst - 360 * floor((ph_rst + 360) / 360)
let f_khz = f_rst / 1e3
set pm_rst = $&pm
echo "pm_rst_deg = $&pm"
echo "ugf_rst_khz = $&f_khz"

* ----------------------------------------------------------------------------
* Reset on 40 pF
* ----------------------------------------------------------------------------
alter vwide dc = $vdd_v
alter vwideb dc = 0
ac dec 20 1 100meg
let h = v(we) / v(xint.vref)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac f_rst40 when loop_db=0 fall=last
meas ac ph_rst40 find loop_ph at=f_rst40
let pm = 180 + ph_rst40 - 360 * floor((ph_rst40 + 360) / 360)
let f_khz = f_rst40 / 1e3
set pm_rst40 = $&pm
echo "pm_rst40_deg = $&pm"
echo "ugf_rst40_khz = $&f_khz"

* ----------------------------------------------------------------------------
* Integration on 40 pF
* ----------------------------------------------------------------------------
alter vrst dc = 0
alter vrstb dc = $vdd_v
alter vrefon dc = 0
alter vrefonb dc = $vcm_v
op
let ref_dc = (v(xint.vref) - v(vcm)) * 1000
echo "ref_dc_int40_mv = $&ref_dc"
ac dec 20 1 100meg
let h = v(we) / v(xint.vref)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac f_int40 when loop_db=0 fall=last
meas ac ph_int40 find loop_ph at=f_int40
let iso = db(v(xint.vref) / v(vcm))
meas ac iso_int40 find iso at=f_int40
echo "ref_iso_int40_db = $&iso_int40"
let pm = 180 + ph_int40 - 360 * floor((ph_int40 + 360) / 360)
let f_khz = f_int40 / 1e3
set pm_int40 = $&pm
echo "pm_int40_deg = $&pm"
echo "ugf_int40_khz = $&f_khz"

* ----------------------------------------------------------------------------
* Integration on 5 pF
* ----------------------------------------------------------------------------
alter vwide dc = 0
alter vwideb dc = $vdd_v
op
let ref_dc = (v(xint.vref) - v(vcm)) * 1000
echo "ref_dc_int5_mv = $&ref_dc"
ac dec 20 1 100meg
let h = v(we) / v(xint.vref)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)
meas ac f_int5 when loop_db=0 fall=last
meas ac ph_int5 find loop_ph at=f_int5
let iso = db(v(xint.vref) / v(vcm))
meas ac iso_int5 find iso at=f_int5
echo "ref_iso_int5_db = $&iso_int5"
let pm = 180 + ph_int5 - 360 * floor((ph_int5 + 360) / 360)
let f_khz = f_int5 / 1e3
set pm_int5 = $&pm
echo "pm_int5_deg = $&pm"
echo "ugf_int5_khz = $&f_khz"

* ----------------------------------------------------------------------------
* Worst state
* ----------------------------------------------------------------------------
compose margins values $pm_rst $pm_rst40 $pm_int40 $pm_int5
let worst = vecmin(margins)
echo "pm_deg = $&worst"
.endc

.end
