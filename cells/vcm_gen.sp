* ============================================================================
* vcm_gen.sp  Slow mid-supply generator for vcm
* ============================================================================

.subckt vcm_gen vcm avdd avss

* divider
xdu1 du    mid   avdd  avdd  sky130_fd_pr__pfet_01v8      w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdu2 mid   mid   du    avdd  sky130_fd_pr__pfet_01v8      w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl1 dl    avss  mid   mid   sky130_fd_pr__pfet_01v8      w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl2 avss  avss  dl    mid   sky130_fd_pr__pfet_01v8      w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26

* bias
xbc  nb    mid   avdd  avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd  nb    nb    avss  avss  sky130_fd_pr__nfet_01v8      w=25   l=8  nf=5 ad=2.18 as=2.9 pd=17.74 ps=23.2
xbt  tail  nb    avss  avss  sky130_fd_pr__nfet_01v8      w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower
xi1  n1    mid   tail  avss  sky130_fd_pr__nfet_01v8      w=4    l=8  ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2  n2    vcm   tail  avss  sky130_fd_pr__nfet_01v8      w=4    l=8  ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1  dm    mid   n1    avss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2  vcm   mid   n2    avss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1  dm    dm    avdd  avdd  sky130_fd_pr__pfet_01v8_hvt  w=1.5  l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl2  vcm   dm    avdd  avdd  sky130_fd_pr__pfet_01v8_hvt  w=1.5  l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58

* power-on
xcp  avdd  por   sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xpd  por   nb    avss  avss  sky130_fd_pr__nfet_01v8      w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
xbm  boost nb    avss  avss  sky130_fd_pr__nfet_01v8      w=25   l=8  nf=5 ad=2.18 as=2.9 pd=17.74 ps=23.2
xbs  tail  por   boost avss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* hold
xch  vcm   avss  sky130_fd_pr__cap_mim_m3_1 w=112 l=112

.ends vcm_gen
