* ============================================================================
* vcm_buffer.sp  Unity-gain follower that drives vcm
* ============================================================================
* Follows the ladder's mid tap. Only gates and the pin see vcm.
* Power-down cuts the tail through vbn and parks the mirror gate at avdd.

.subckt vcm_buffer in out vbn pdb_a avdd avss

* tail, two units of the bias diode: 2 uA
xmt   tail  vbn   avss  avss  sky130_fd_pr__nfet_01v8      w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* 1 uA at 0.125 uA/um: gm/ID near 23, gm about 22 uS. Each release kicks vcm
* through the OTA's input gates, and with 1 uA and 8 pF the kick was still
* 16 uV at k = 2 and gone by k = N, which out showed x21 as 0.35 mV.
xm1   mir   in    tail  avss  sky130_fd_pr__nfet_01v8_lvt  w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm2   out   out   tail  avss  sky130_fd_pr__nfet_01v8_lvt  w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirror load
* Low-Vt and long, so the diode leaves xm1 over 0.3 V at ss, 0 C, 1.71 V
xm3   mir   mir   avdd  avdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4   out   mir   avdd  avdd  sky130_fd_pr__pfet_01v8_lvt  w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down parking
xmk   mir   pdb_a avdd  avdd  sky130_fd_pr__pfet_01v8      w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vcm_buffer
