* ============================================================================
* tswitch_range.sp  T-switch for the 35 pF range capacitor
* ============================================================================
* Same legs as tswitch. While open, the short from a to we keeps both plates
* of the idle 35 pF at we, so it holds no charge and never charges from vs.

.subckt tswitch_range a b we vs on onb avdd avss

* S1 a to m, low-Vt PMOS, body at m
* W 12 gives 1.4 kOhm at ss, 0 C and 1.71 V with a and m near vcm
xs1  a  onb m  m    sky130_fd_pr__pfet_01v8_lvt w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
* S1's NMOS leg
* On range 0 a follows out, and below about 0.7 V at ss, 0 C the PMOS alone
* left the 35 pF behind (+13 % at 3 uA). While open both ends sit within the
* offset of each other, but the junction on a holds we's 0.9 V to avss. W 3
* keeps range 0 within 1 % at ss, 0 C and adds 0.23 pA at 70 C on the
* extracted core. With W 6 the schematic leaked 0.61 pA in all.
xs1n a  on  m  avss sky130_fd_pr__nfet_01v8_lvt w=3    l=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58

* S2 m to b, CMOS pair
* 0.7 kOhm at ss, 0 C, so S1 sets the series resistance
xs2n m  on  b  avss sky130_fd_pr__nfet_01v8_lvt w=6    l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xs2p m  onb b  avdd sky130_fd_pr__pfet_01v8_lvt w=12   l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58

* S3 m to vs while open, CMOS pair
* Carries only S2's off current, so 2.8 kOhm at ss, 0 C is ample
xs3n m  onb vs  avss sky130_fd_pr__nfet_01v8_lvt w=2   l=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
xs3p m  on  vs  avdd sky130_fd_pr__pfet_01v8_lvt w=4   l=0.35 ad=1.16 as=1.16 pd=8.58  ps=8.58

* Short a to we while open
* PMOS with its well at avdd, because both junctions sit on we and p+ in
* n-well leaks far less than n+ in p-well at 70 C. W 1.68 keeps it under
* 25 kOhm at ss, 0 C, so the 35 pF empties within the reset.
xs4  a  on  we avdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94  ps=3.94

.ends tswitch_range
