* ============================================================================
* keeper.sp  Sleep servo holding out at vcm
* ============================================================================

.subckt keeper out vcm vs pd_a pdb_a avdd avss

* ----------------------------------------------------------------------------
* Reference
* ----------------------------------------------------------------------------
* The stack's gate hangs on a divider of its own, not on vcm. Its channel
* sits at avdd, and on vcm it carried a 10 mV step of avdd into vcm as
* 0.17 mV at tt and 0.22 mV at ff_hot within 80 us.
xkd1 upper half  avdd  avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkd2 half  half  upper avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkd3 lower avss  half  half  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkd4 avss  avss  lower half  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Low-Vt PMOS at avdd/2 stays in strong inversion at every corner, so the
* stack's current varies 5.8 times over them instead of 18 times for the
* standard PMOS. Ten devices of 0.42/20 act as one 0.42/200.
xr1  r1    half  avdd  avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr2  r2    half  r1    avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr3  r3    half  r2    avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr4  r4    half  r3    avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr5  r5    half  r4    avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr6  r6    half  r5    avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr7  r7    half  r6    avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr8  r8    half  r7    avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr9  r9    half  r8    avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xr10 bias  half  r9    avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrd  bias  bias  avss  avss  sky130_fd_pr__nfet_01v8      w=12   l=8  nf=3 ad=2.32 as=2.32 pd=13.74 ps=13.74

* ----------------------------------------------------------------------------
* Error amplifier
* ----------------------------------------------------------------------------
* The cascodes keep both input drains at one voltage, because the input
* pair's drain conductance otherwise gave a millivolt of offset.
* Sleep tail, a sixth of the reference. At 1/29 the pair ran at 0.1 nA at
* ss_cold and the loop at 0 A settled 2.6 mV above vcm; at a sixth it
* settles within 0.2 mV.
xt   tail  bias  avss  avss  sky130_fd_pr__nfet_01v8      w=2    l=8  ad=0.58 as=0.58 pd=4.58 ps=4.58

* Awake tail: about four times the reference while pdb_a is high. Awake the
* followers drive only their own node, so the adaptive tail below adds
* nothing, and a tail of 1/29 slewed vgn at 0.3 mV/us: after a sleep at
* 250 nA vgn took milliseconds to return to its 0 A level, and the next
* sleep at 0 A began 60 mV away. With this tail vgn returns within tens of
* microseconds of a wake-up; it is off in sleep.
xtw  tailw bias  avss  avss  sky130_fd_pr__nfet_01v8      w=12   l=2  ad=3.48 as=3.48 pd=24.58 ps=24.58
xtws tail  pdb_a tailw avss  sky130_fd_pr__nfet_01v8      w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xta  tail  boost avss  avss  sky130_fd_pr__nfet_01v8      w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1  c1    vcm   tail  avss  sky130_fd_pr__nfet_01v8      w=4    l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
xi2  c2    sense tail  avss  sky130_fd_pr__nfet_01v8      w=4    l=4  ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1  mirror vcm  c1    avss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2  vgn   vcm   c2    avss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xl1  mirror mirror avdd avdd sky130_fd_pr__pfet_01v8      w=2    l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2  vgn   mirror avdd  avdd  sky130_fd_pr__pfet_01v8      w=2    l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation
* 3 pF holds the loop at 0 A, where the output pole is a few hundred hertz.
* The low-Vt PMOS in series, 0.8 to 4 MOhm, adds a zero above 10 kHz that
* keeps the sinking follower's loop damped at 1 uA.
xcc  zero  avss  sky130_fd_pr__cap_mim_m3_1 w=39 l=39
xrz  zero  avss  vgn   avdd  sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Class-AB followers
* ----------------------------------------------------------------------------
* The replicas carry a quarter of the followers' density, so the followers
* idle at four times the battery current at any level of vgn.
xdn  avdd  vgn   mid   avss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp  vgp   vgp   mid   mid   sky130_fd_pr__pfet_01v8_lvt  w=4    l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
xns  vgp   bias  avss  avss  sky130_fd_pr__nfet_01v8      w=3    l=8  ad=0.87 as=0.87 pd=6.58 ps=6.58

* The battery's nanoamperes cannot move vgp within a cycle of the loop, so
* 1 pF carries vgn's swing across to it.
xcf  vgn   vgp   sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* 1 uA takes 0.19 V more on vgn sourcing and 0.31 V less sinking at ss_cold
xon  avdd  vgn   drive avss  sky130_fd_pr__nfet_01v8_lvt  w=8    l=1  ad=2.32 as=2.32 pd=16.58 ps=16.58
xop  avss  vgp   drive drive sky130_fd_pr__pfet_01v8_lvt  w=16   l=1  nf=2 ad=2.32 as=4.64 pd=18.32 ps=36.64

* ----------------------------------------------------------------------------
* Adaptive tail
* ----------------------------------------------------------------------------
* Small copies of each follower's current (0.25 to 5 % at 1 uA) feed the
* error amplifier's tail, so the loop's bandwidth follows the output pole
* as the electrode current grows. xnx takes the first sixth of the reference off the sum, so
* the idle followers add nothing to the tail and the loop at 0 A keeps its
* margin.
xons copy  vgn   drive avss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa  copy  copy  avdd  avdd  sky130_fd_pr__pfet_01v8      w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb  boost copy  avdd  avdd  sky130_fd_pr__pfet_01v8      w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xops boost vgp   drive drive sky130_fd_pr__pfet_01v8_lvt  w=0.42 l=1.25 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc  boost boost avss  avss  sky130_fd_pr__nfet_01v8      w=1    l=2  ad=0.29 as=0.29 pd=2.58 ps=2.58
xnx  boost bias  avss  avss  sky130_fd_pr__nfet_01v8      w=2    l=8  ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Mode switches
* ----------------------------------------------------------------------------
* Awake, the followers drive only their own node and the loop senses it, so
* drive sits at the sleep level and out sees the switches' junctions alone.
* In sleep, drive joins out and the loop senses out itself, past the
* switch's drop. Standard PMOS beside low-Vt NMOS: low-Vt PMOS leaked
* 9.5 nA per 0.42 um at ff_hot with its gate off.
xson drive pd_a  out   avss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsop drive pdb_a out   avdd  sky130_fd_pr__pfet_01v8      w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfn sense pd_a  out   avss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsfp sense pdb_a out   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsan sense pdb_a drive avss  sky130_fd_pr__nfet_01v8_lvt  w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsap sense pd_a  drive avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* vs joins out in sleep, when its string is off. On vcm its 8 pF would take
* a kick at every entry and the S1 and S3 junctions' leakage for the whole
* sleep, on a node that recovers over milliseconds.
xsvn vs    pd_a  out   avss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsvp vs    pdb_a out   avdd  sky130_fd_pr__pfet_01v8      w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends keeper
