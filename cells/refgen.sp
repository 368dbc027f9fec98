* ============================================================================
* refgen.sp  Ratiometric poly ladder for vcm and the window
* ============================================================================
* Power-down opens the ladder at both ends, so each tap keeps the charge of
* its decoupling capacitor through sleep and is close to its value at wake-up.

.subckt refgen pd_a pdb_a vcm vth_hi vth_lo avdd avss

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
* vcm takes about 20 fC from the reset switch at each release and decays
* through the 450 kOhm tap. A larger capacitor keeps the residues at the zero
* sample (k = 2) and the signal sample closer, but slows the return from the
* sleep drift at wake-up.
XCM  vcm    avss sky130_fd_pr__cap_mim_m3_1 w=63 l=63  $ 8 pF: 2.5 mV of kick, and 3.6 us through the tap for the wake-up
XCH  vth_hi avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF against the comparators' kickback
XCL  vth_lo avss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF against the comparators' kickback

.ends refgen
