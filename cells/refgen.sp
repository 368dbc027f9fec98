* ============================================================================
* refgen.sp  Gated poly ladders for the window taps and vs
* ============================================================================
* Power-down opens both strings at both ends. vs takes the T-switches' S3
* charge and has a string of its own, away from the window taps.

.subckt refgen pd_a pdb_a vs vth_hi vth_lo avdd avss

* ladder gates
XSP  top pd_a  avdd avdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58  $ long channel against sleep leakage; W matches the NMOS's drop, so the taps stay ratiometric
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
XR9   n8      n9      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR10  n9      n10     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR11  n10     n11     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR12  n11     n12     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR13  n12     n13     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR14  n13     vth_lo  avss sky130_fd_pr__res_high_po w=0.35 l=107
XR15  vth_lo  n15     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR16  n15     n16     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR17  n16     n17     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR18  n17     bot     avss sky130_fd_pr__res_high_po w=0.35 l=107

* vs string, 0.5 uA
XVP  tops   pd_a  avdd avdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
XVN  bots   pdb_a avss avss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XRV1 tops   vs      avss sky130_fd_pr__res_high_po w=0.35 l=1926
XRV2 vs     bots    avss sky130_fd_pr__res_high_po w=0.35 l=1926

* tap decoupling
XCH  vth_hi avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF against the comparators' kickback
XCL  vth_lo avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF against the comparators' kickback

* vs decoupling
* Each release returns about 20 fC from the two S3 legs: 2.5 mV on 8 pF,
* back through the 0.9 MOhm tap in 7 us. S1 only needs vs within a few mV of
* we while the reset is open.
XCS  vs     avss sky130_fd_pr__cap_mim_m3_1 w=63 l=63

.ends refgen
