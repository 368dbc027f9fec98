* ============================================================================
* vcm_buffer.sp  Unity-gain follower for vcm and vs
* ============================================================================
* Two copies follow the ladder's mid tap: one drives vcm, which only gates
* and the pin see, and one drives vs, which takes the T-switches' S3 charge.
* Power-down cuts the tail through vbn and parks the mirror gate at avdd.

.subckt vcm_buffer in out vbn pdb_a avdd avss

* tail, one unit of the bias diode: 1 uA
xmt   tail  vbn   avss  avss  sky130_fd_pr__nfet_01v8      w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 0.5 uA at 0.125 uA/um: gm/ID near 23, gm about 11 uS, so with the 8 pF on
* vcm the loop settles with a 0.7 us time constant
xm1   mir   in    tail  avss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2   out   out   tail  avss  sky130_fd_pr__nfet_01v8_lvt  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load
* Low-Vt and long, so the diode leaves xm1 over 0.3 V at ss, 0 C, 1.71 V
xm3   mir   mir   avdd  avdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4   out   mir   avdd  avdd  sky130_fd_pr__pfet_01v8_lvt  w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down parking
xmk   mir   pdb_a avdd  avdd  sky130_fd_pr__pfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vcm_buffer
