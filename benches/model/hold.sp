model hold: sample-and-hold pedestal and droop at five levels
* ============================================================================
* hold.sp  Pedestal and droop of the sample-and-hold for the model
* ============================================================================
* Five copies, each with its own drivers, sample from 10 kOhm on the same trk
* fall. The sources return to vdd/2 one cycle after the sample, as out does
* when the integrator is reset. The held value is read 2 us and 13 us after
* the sample, across the ADC's window.

.param tsamp = 6u
.param edge  = 1n

vdd   avdd  0 {vdd}
vss   avss  0 0
* The levels come through 1 kOhm, as from the controller's output cells,
* because the extracted drivers' coupling to ideal sources stalled ngspice.
vrst  rst_c 0 {dvdd}
rrst  rst_c rst 1k
vwide wide_c 0 0
rwide wide_c wide 1k
vpd   pd_c  0 0
rpd   pd_c  pd 1k
vtrk  trk_c 0 pulse(0 {dvdd} 1u {edge} {edge} {tsamp - 1u} 1)
rtrk  trk_c trk 1k
vstrb strb_c 0 pulse(0 {dvdd} {tsamp} {edge} {edge} 499n 1)
rstrb strb_c strb 1k

.subckt held_level avdd avss rst wide trk strb pd level = 0.9
vsrc src  0 pwl(0 {level} {tsamp + 1u} {level} {tsamp + 1.1u} {vdd / 2})
rsrc src  in 10k
xdrv rst wide trk strb pd ro rob fo fob wo wob ton tonb bot stb pda pdb avdd avss
+    drivers
xsh  in   held ton tonb bot avdd avss sample_hold
* switch gate and comparator clock loads, ADC input
cro  ro   0 25f
crob rob  0 80f
cfo  fo   0 25f
cfob fob  0 80f
cwo  wo   0 30f
cwob wob  0 80f
cstb stb  0 40f
cadc held 0 200f
.ends held_level

x1 avdd avss rst wide trk strb pd held_level level = {vdd * 0.40 / 1.8}
x2 avdd avss rst wide trk strb pd held_level level = {vdd * 0.65 / 1.8}
x3 avdd avss rst wide trk strb pd held_level level = {vdd * 0.90 / 1.8}
x4 avdd avss rst wide trk strb pd held_level level = {vdd * 1.15 / 1.8}
x5 avdd avss rst wide trk strb pd held_level level = {vdd * 1.40 / 1.8}

.options reltol=1e-5 abstol=1e-15 vntol=1e-8 chgtol=1e-18 method=gear
.control
save v(x1.in) v(x2.in) v(x3.in) v(x4.in) v(x5.in) v(x1.held) v(x2.held) v(x3.held) v(x4.held) v(x5.held)
tran 0.2n 19.2u 0 20n
meas tran level_1 find v(x1.in)   at=5.99u
meas tran held_1  find v(x1.held) at=8u
meas tran late_1  find v(x1.held) at=19u
meas tran level_2 find v(x2.in)   at=5.99u
meas tran held_2  find v(x2.held) at=8u
meas tran late_2  find v(x2.held) at=19u
meas tran level_3 find v(x3.in)   at=5.99u
meas tran held_3  find v(x3.held) at=8u
meas tran late_3  find v(x3.held) at=19u
meas tran level_4 find v(x4.in)   at=5.99u
meas tran held_4  find v(x4.held) at=8u
meas tran late_4  find v(x4.held) at=19u
meas tran level_5 find v(x5.in)   at=5.99u
meas tran held_5  find v(x5.held) at=8u
meas tran late_5  find v(x5.held) at=19u
echo "level_1 = $&level_1"
echo "level_2 = $&level_2"
echo "level_3 = $&level_3"
echo "level_4 = $&level_4"
echo "level_5 = $&level_5"
echo "held_1 = $&held_1"
echo "held_2 = $&held_2"
echo "held_3 = $&held_3"
echo "held_4 = $&held_4"
echo "held_5 = $&held_5"
echo "late_1 = $&late_1"
echo "late_2 = $&late_2"
echo "late_3 = $&late_3"
echo "late_4 = $&late_4"
echo "late_5 = $&late_5"
.endc
.end
