* ============================================================================
* tswitch_range.sp  T-switch for the 35 pF range capacitor
* ============================================================================
* Same legs as tswitch. While open, the short from a to we keeps both plates
* of the idle 35 pF at we, so it holds no charge and never charges from vcm.

.subckt tswitch_range a b we vcm on onb avdd avss

* S1 a to m, low-Vt PMOS, body at m
xs1  a  onb m  m    sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* S2 m to b, CMOS pair
xs2n m  on  b  avss sky130_fd_pr__nfet_01v8_lvt w=4    l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs2p m  onb b  avdd sky130_fd_pr__pfet_01v8_lvt w=8    l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* S3 m to vcm while open, CMOS pair
xs3n m  onb vcm avss sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
xs3p m  on  vcm avdd sky130_fd_pr__pfet_01v8_lvt w=8   l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Short a to we while open
* Minimum PMOS with its well at avdd: both junctions sit on we, and the p+
* diffusion leaks about a fifth of what an n+ one does at 70 C.
xs4  a  on  we avdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42  ps=1.42

.ends tswitch_range
