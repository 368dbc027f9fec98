* ============================================================================
* tswitch.sp  Low-leakage T-switch for the integrator reset
* ============================================================================
* S1 sits in its own n-well tied to m. While the switch is open S3 holds m at
* vcm, so S1's channel, drain junction and well see only the OTA offset.

.subckt tswitch a b vcm on onb avdd avss

* S1 a to m, low-Vt PMOS, body at m
* W 8 sets R_on near 5 kOhm at ss 0 C with 0.855 V of drive
xs1  a  onb m  m    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* S2 m to b, CMOS pair
xs2n m  on  b  avss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs2p m  onb b  avdd sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* S3 m to vcm while open, CMOS pair
xs3n m  onb vcm avss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs3p m  on  vcm avdd sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends tswitch
