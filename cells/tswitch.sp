* ============================================================================
* tswitch.sp  Low-leakage T-switch for the integrator reset
* ============================================================================
* S1 sits in its own n-well tied to m. While the switch is open S3 holds m at
* vs, so S1's channel, drain junction and well see only the offset across it.
* The reset switch's vs is a copy of vcm.

.subckt tswitch a b vs on onb avdd avss

* S1 a to m, low-Vt PMOS, body at m
* W 12 gives 1.4 kOhm at ss, 0 C and 1.71 V
xs1  a  onb m  m    sky130_fd_pr__pfet_01v8_lvt w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* S2 m to b, CMOS pair
* 0.7 kOhm at ss, 0 C, so S1 sets the series resistance
xs2n m  on  b  avss sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2p m  onb b  avdd sky130_fd_pr__pfet_01v8_lvt w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* S3 m to vs while open, CMOS pair
* Carries only S2's off current, so 2.8 kOhm at ss, 0 C is ample
xs3n m  onb vs  avss sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xs3p m  on  vs  avdd sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58

.ends tswitch
