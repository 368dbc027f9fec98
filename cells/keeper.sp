* ============================================================================
* keeper.sp  Sleep keeper holding out near mid-supply
* ============================================================================
* The reference stack runs awake and asleep, because its channel charge takes
* about 0.4 ms to settle from cold. It has no zero-current state, so it needs
* no start-up circuit. Power-down gates only the gate string and the sink.

.subckt keeper out vcm vs pd_a pdb_a avdd avss

* ----------------------------------------------------------------------------
* Reference stack
* ----------------------------------------------------------------------------
* 20 x 0.42/20 with the gate at avss works as one 0.42/400 device in
* saturation. The sign-off model set bins L only up to 20 um, so the length
* is split. A longer stack draws less but costs each whole-macro run about a
* third of its time in device evaluation.
xst1   s1    avss  avdd  avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst2   s2    avss  s1    avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst3   s3    avss  s2    avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst4   s4    avss  s3    avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst5   s5    avss  s4    avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst6   s6    avss  s5    avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst7   s7    avss  s6    avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst8   s8    avss  s7    avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst9   s9    avss  s8    avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst10  s10   avss  s9    avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst11  s11   avss  s10   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst12  s12   avss  s11   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst13  s13   avss  s12   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst14  s14   avss  s13   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst15  s15   avss  s14   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst16  s16   avss  s15   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst17  s17   avss  s16   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst18  s18   avss  s17   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst19  s19   avss  s18   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst20  nb    avss  s19   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the sink below mirrors 0.3 of the stack current
xnr   nb    nb    avss  avss  sky130_fd_pr__nfet_01v8      w=10   l=4  nf=10 ad=1.45 as=1.74 pd=12.9 ps=15.48

* ----------------------------------------------------------------------------
* Gate string
* ----------------------------------------------------------------------------
* The sink sets the string current and the top diode sets the level, so mid
* sits two low-Vt NMOS drops below avdd: about avdd/2 - 40 mV at tt.
xswt  t     pdb_a avdd  avdd  sky130_fd_pr__pfet_01v8      w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide enough that mid lands within 130 mV of avdd/2 at every corner
xdt   t     t     vgn   avss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1  ad=1.16 as=1.16 pd=8.58 ps=8.58
* replicas of the followers, one finger each
xdn   vgn   vgn   mid   avss  sky130_fd_pr__nfet_01v8_lvt  w=2    l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
xdp   vgp   vgp   mid   avdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=1  ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 8 nA at tt, so vgp falls from avdd within a few us of pd_a rising,
* while the string and followers stay under 40 nA at ff_hot
xns   vgp   nb    sb    avss  sky130_fd_pr__nfet_01v8      w=3    l=4  nf=3 ad=0.58 as=0.58 pd=5.16 ps=5.16
xswb  sb    pd_a  avss  avss  sky130_fd_pr__nfet_01v8      w=1    l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Followers
* ----------------------------------------------------------------------------
* Two fingers of the replica, so the idle current is 2.2 to 2.5 times the
* string (13 nA at ss_cold, 27 nA at ff_hot) and the 100 pF electrode settles
* well within a millisecond at zero current. L = 1 keeps drain-induced
* barrier lowering from raising the idle current by about 60 % at ff_hot,
* where the followers see 0.9 V and the replicas 0.2 to 0.4 V.
xon   avdd  vgn   out   avss  sky130_fd_pr__nfet_01v8_lvt  w=4    l=1  nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
xop   avss  vgp   out   avdd  sky130_fd_pr__pfet_01v8_lvt  w=4    l=1  nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58

* ----------------------------------------------------------------------------
* Parking while awake
* ----------------------------------------------------------------------------
xkn   vgn   pdb_a avss  avss  sky130_fd_pr__nfet_01v8      w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42
xkp   vgp   pd_a  avdd  avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=1  ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Sleep ties
* ----------------------------------------------------------------------------
* vcm and vs follow out in sleep. Their drivers are off, and floating vcm
* drifted 0.4 mV/ms at tt; a floating vs could pull S1's well far enough
* below we to forward-bias its drain junction. Low-Vt, so the gates conduct
* at mid-supply at ss, 0 C, 1.71 V.
xtcn  out   pd_a  vcm   avss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtcp  out   pdb_a vcm   avdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsn  out   pd_a  vs    avss  sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsp  out   pdb_a vs    avdd  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends keeper
