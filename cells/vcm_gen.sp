* ============================================================================
* vcm_gen.sp  Slow mid-supply generator for vcm
* ============================================================================

.subckt vcm_gen vcm avdd avss

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------
* Two equal PMOS diode stacks, each in a well at its own source, see the same
* bias, so mid sits at avdd/2 without a resistor. 1 nA at tt, 8 at ff_hot.
xdu1 upper mid   avdd  avdd  sky130_fd_pr__pfet_01v8      w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdu2 mid   mid   upper avdd  sky130_fd_pr__pfet_01v8      w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl1 lower avss  mid   mid   sky130_fd_pr__pfet_01v8      w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdl2 avss  avss  lower mid   sky130_fd_pr__pfet_01v8      w=0.84 l=20 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
xbc  bias  mid   avdd  avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbd  bias  bias  avss  avss  sky130_fd_pr__nfet_01v8      w=25   l=8  nf=5 ad=4.35 as=4.35 pd=16.74 ps=16.74
xbt  tail  bias  avss  avss  sky130_fd_pr__nfet_01v8      w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42  $ 1/60 of the copy

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* A subthreshold transconductor into the hold capacitor. The tail of 12 pA
* (ss_cold) to 0.28 nA (ff_hot) sets a time constant of 7 ms at ff_hot and
* 0.13 s at ss_cold, so a step of avdd reaches vcm only over milliseconds.
* The cascodes, gated from mid, hold both input drains at one voltage,
* because the pair's drain conductance at these currents otherwise left 0.4
* to 1.3 mV of offset.
xi1  c1    mid   tail  avss  sky130_fd_pr__nfet_01v8      w=4    l=8  ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2  c2    vcm   tail  avss  sky130_fd_pr__nfet_01v8      w=4    l=8  ad=1.16 as=1.16 pd=8.58 ps=8.58
xk1  mirror mid  c1    avss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xk2  vcm   mid   c2    avss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
* high-Vt and long, so the mirror's drain sits near vcm
xl1  mirror mirror avdd avdd sky130_fd_pr__pfet_01v8_hvt  w=1.5  l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58
xl2  vcm   mirror avdd  avdd  sky130_fd_pr__pfet_01v8_hvt  w=1.5  l=20 ad=0.44 as=0.44 pd=3.58 ps=3.58

* ----------------------------------------------------------------------------
* Power-on boost
* ----------------------------------------------------------------------------
* start follows avdd up at power-on and lets the copy's full current into
* the tail until xpd has drained it, a few milliseconds later. No switch
* touches vcm, because any current into vcm flows out through the
* follower's gigaohms: one switch's junction, under ngspice's default gmin,
* moved vcm by 3 mV at ss_cold.
xcp  avdd  start sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xpd  start bias  avss  avss  sky130_fd_pr__nfet_01v8      w=0.42 l=8  ad=0.12 as=0.12 pd=1.42 ps=1.42
xbm  boost bias  avss  avss  sky130_fd_pr__nfet_01v8      w=25   l=8  nf=5 ad=4.35 as=4.35 pd=16.74 ps=16.74
xbs  tail  start boost avss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Hold
* ----------------------------------------------------------------------------
* 25 pF: 40 uV for each fC that the reference sampler leaves on vcm
xch  vcm   avss  sky130_fd_pr__cap_mim_m3_1 w=112 l=112

.ends vcm_gen
