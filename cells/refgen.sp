* ============================================================================
* refgen.sp  Ratiometric poly ladder for vcm and the window
* ============================================================================
* Power-down opens the ladder at both ends, so each tap keeps the charge of
* its decoupling capacitor through sleep and is close to its value at wake-up.

.subckt refgen pd_a pdb_a vcm vth_hi vth_lo avdd avss

* ladder gates
XSP  top pd_a  avdd avdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 1 kOhm, 0.05 % of the ladder
XSN  bot pdb_a avss avss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 1 kOhm, 0.05 % of the ladder

* 18 units of 1/18 avdd, 100 kOhm each: 1 uA at 1.8 V
XR1   top     n1      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR2   n1      n2      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR3   n2      n3      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR4   n3      vth_hi  avss sky130_fd_pr__res_high_po w=0.35 l=107
XR5   vth_hi  n5      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR6   n5      n6      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR7   n6      n7      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR8   n7      n8      avss sky130_fd_pr__res_high_po w=0.35 l=107
XR9   n8      vcm     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR10  vcm     n10     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR11  n10     n11     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR12  n11     n12     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR13  n12     n13     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR14  n13     vth_lo  avss sky130_fd_pr__res_high_po w=0.35 l=107
XR15  vth_lo  n15     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR16  n15     n16     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR17  n16     n17     avss sky130_fd_pr__res_high_po w=0.35 l=107
XR18  n17     bot     avss sky130_fd_pr__res_high_po w=0.35 l=107

* tap decoupling
* The kick decays through the 450 kOhm ladder tap, so a large vcm capacitor
* keeps the residues at the zero sample (k = 2) and the signal sample close.
XCM  vcm    avss sky130_fd_pr__cap_mim_m3_1 w=89 l=89  $ 16 pF: the reset switch kicks vcm by 20 fC at each release
XCH  vth_hi avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF against the comparators' kickback
XCL  vth_lo avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF against the comparators' kickback

.ends refgen
