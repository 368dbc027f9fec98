* ============================================================================
* refgen.sp  Ratiometric poly ladder for vcm and the window
* ============================================================================
* Power-down opens the ladder at both ends. The mid tap vtap only feeds the
* two vcm_buffer copies, which drive vcm and vs, so no switch returns charge
* to the ladder. vcm and vs keep their decoupling here.

.subckt refgen pd_a pdb_a vtap vcm vs vth_hi vth_lo avdd avss

* ladder gates
XSP  top pd_a  avdd avdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ long channel against sleep leakage; W matches the NMOS's drop, so vcm stays at avdd/2
XSN  bot pdb_a avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ about 10 kOhm, 0.5 % of the ladder

* 18 units of 1/18 avdd, 100 kOhm each: 1 uA at 1.8 V
XR1   top     n1      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR2   n1      n2      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR3   n2      n3      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR4   n3      vth_hi  avss sky130_fd_pr__res_high_po w=0.35 l=107
XR5   vth_hi  n5      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR6   n5      n6      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR7   n6      n7      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR8   n7      n8      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR9   n8      vtap    avss sky130_fd_pr__res_high_po w=0.35 l=107
XR10  vtap    n10     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR11  n10     n11     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR12  n11     n12     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR13  n12     n13     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR14  n13     vth_lo  avss sky130_fd_pr__res_high_po w=0.35 l=107
XR15  vth_lo  n15     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR16  n15     n16     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR17  n16     n17     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR18  n17     bot     avss sky130_fd_pr__res_high_po w=0.35 l=107

* tap decoupling
* vtap sees only two follower gates, so it can stay small: 2 pF on the
* 450 kOhm tap is 0.9 us, and vtap is back from any sleep level within the
* 12-cycle reset
XCT  vtap   avss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XCH  vth_hi avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF against the comparators' kickback
XCL  vth_lo avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF against the comparators' kickback

* follower loads
XCM  vcm    avss sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ 8 pF: holds vcm against the OTA's gate coupling while its follower recovers
XCS  vs     avss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5  $ 2 pF: each release returns about 20 fC from the two S3 legs

.ends refgen
