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
* 100 x 0.42/20 with the gate at avss works as one 0.42/2000 device in
* saturation: 3.9 nA at ss_cold, 5.3 nA at tt and 7.1 nA at ff_hot. The
* sign-off model set bins L up to 20 um, so the length is split.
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
xst20  s20   avss  s19   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst21  s21   avss  s20   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst22  s22   avss  s21   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst23  s23   avss  s22   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst24  s24   avss  s23   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst25  s25   avss  s24   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst26  s26   avss  s25   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst27  s27   avss  s26   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst28  s28   avss  s27   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst29  s29   avss  s28   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst30  s30   avss  s29   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst31  s31   avss  s30   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst32  s32   avss  s31   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst33  s33   avss  s32   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst34  s34   avss  s33   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst35  s35   avss  s34   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst36  s36   avss  s35   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst37  s37   avss  s36   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst38  s38   avss  s37   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst39  s39   avss  s38   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst40  s40   avss  s39   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst41  s41   avss  s40   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst42  s42   avss  s41   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst43  s43   avss  s42   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst44  s44   avss  s43   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst45  s45   avss  s44   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst46  s46   avss  s45   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst47  s47   avss  s46   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst48  s48   avss  s47   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst49  s49   avss  s48   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst50  s50   avss  s49   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst51  s51   avss  s50   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst52  s52   avss  s51   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst53  s53   avss  s52   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst54  s54   avss  s53   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst55  s55   avss  s54   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst56  s56   avss  s55   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst57  s57   avss  s56   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst58  s58   avss  s57   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst59  s59   avss  s58   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst60  s60   avss  s59   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst61  s61   avss  s60   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst62  s62   avss  s61   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst63  s63   avss  s62   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst64  s64   avss  s63   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst65  s65   avss  s64   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst66  s66   avss  s65   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst67  s67   avss  s66   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst68  s68   avss  s67   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst69  s69   avss  s68   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst70  s70   avss  s69   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst71  s71   avss  s70   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst72  s72   avss  s71   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst73  s73   avss  s72   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst74  s74   avss  s73   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst75  s75   avss  s74   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst76  s76   avss  s75   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst77  s77   avss  s76   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst78  s78   avss  s77   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst79  s79   avss  s78   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst80  s80   avss  s79   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst81  s81   avss  s80   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst82  s82   avss  s81   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst83  s83   avss  s82   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst84  s84   avss  s83   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst85  s85   avss  s84   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst86  s86   avss  s85   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst87  s87   avss  s86   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst88  s88   avss  s87   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst89  s89   avss  s88   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst90  s90   avss  s89   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst91  s91   avss  s90   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst92  s92   avss  s91   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst93  s93   avss  s92   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst94  s94   avss  s93   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst95  s95   avss  s94   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst96  s96   avss  s95   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst97  s97   avss  s96   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst98  s98   avss  s97   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst99  s99   avss  s98   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xst100 nb    avss  s99   avdd  sky130_fd_pr__pfet_01v8      w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnr   nb    nb    avss  avss  sky130_fd_pr__nfet_01v8      w=2    l=4  nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16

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
* 1.5 times the reference, so vgp falls from avdd within a few us of pd_a
* rising, while the string and followers stay under 40 nA at ff_hot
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
