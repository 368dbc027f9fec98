* ============================================================================
* bias.sp  OTA bias mirrors from iref with power-down
* ============================================================================
* Every branch runs at 1 uA, so the block draws 3 uA from avdd. The cascode
* gates are set by a diode over a 160 kOhm poly resistor, which leaves
* 1 uA x 160 kOhm across the mirror device below each cascode.

.subckt bias iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss

* ----------------------------------------------------------------------------
* Reference diode
* ----------------------------------------------------------------------------
xsw_ref  iref   pdb_a  vbn    avss  sky130_fd_pr__nfet_01v8  w=2 l=0.5
+        ad=0.58 as=0.58 pd=4.58 ps=4.58
* unit of the OTA tail: 1 uA at 0.5 uA/um, gm/ID 17
xn_ref   vbn    vbn    avss   avss  sky130_fd_pr__nfet_01v8  w=2 l=2
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* vbp: PMOS reference
* ----------------------------------------------------------------------------
* 1 uA at 0.25 uA/um, gm/ID 15
xp_ref   vbp    vbp    avdd   avdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
xn_p     vbp    vbn    avss   avss  sky130_fd_pr__nfet_01v8  w=2 l=2
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* vbpc: PMOS cascode gate
* ----------------------------------------------------------------------------
xr_p1    avdd   rp1    avss   sky130_fd_pr__res_high_po  w=0.35 l=42
xr_p2    rp1    rp2    avss   sky130_fd_pr__res_high_po  w=0.35 l=42
xr_p3    rp2    rp3    avss   sky130_fd_pr__res_high_po  w=0.35 l=42
xr_p4    rp3    pc_src avss   sky130_fd_pr__res_high_po  w=0.35 l=42
* density of the fold cascodes at balance (7 uA on 168/4)
xp_c     vbpc   vbpc   pc_src avdd  sky130_fd_pr__pfet_01v8  w=24 l=4
+        ad=6.96 as=6.96 pd=48.58 ps=48.58
xn_pc    vbpc   vbn    avss   avss  sky130_fd_pr__nfet_01v8  w=2 l=2
+        ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* vbnc: NMOS cascode gate
* ----------------------------------------------------------------------------
* drain sits near the reference's, so no cascode is needed for 1:1
xp_n     vbnc   vbp    avdd   avdd  sky130_fd_pr__pfet_01v8  w=4 l=1
+        ad=1.16 as=1.16 pd=8.58 ps=8.58
* density of the NMOS cascodes at balance (7 uA on 56/4)
xn_c     vbnc   vbnc   nc_src avss  sky130_fd_pr__nfet_01v8  w=8 l=4
+        ad=2.32 as=2.32 pd=16.58 ps=16.58
xr_n1    nc_src rn1    avss   sky130_fd_pr__res_high_po  w=0.35 l=42
xr_n2    rn1    rn2    avss   sky130_fd_pr__res_high_po  w=0.35 l=42
xr_n3    rn2    rn3    avss   sky130_fd_pr__res_high_po  w=0.35 l=42
xr_n4    rn3    avss   avss   sky130_fd_pr__res_high_po  w=0.35 l=42

* ----------------------------------------------------------------------------
* Cascode gate decoupling
* ----------------------------------------------------------------------------
* The NMOS cascodes' gate-drain capacitance closes a loop from out through
* vbnc, which rang at 44 MHz after the release at ss, 0 C with we open.
* 2 pF holds vbnc against it; with the diode's 1/gm it settles in 0.1 us.
xc_bnc   vbnc   avss   sky130_fd_pr__cap_mim_m3_1  w=31.5 l=31.5

* ----------------------------------------------------------------------------
* Power-down parking
* ----------------------------------------------------------------------------
xk_bn    vbn    pd_a   avss   avss  sky130_fd_pr__nfet_01v8  w=1 l=0.5
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
xk_bnc   vbnc   pd_a   avss   avss  sky130_fd_pr__nfet_01v8  w=1 l=0.5
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
xk_bp    vbp    pdb_a  avdd   avdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5
+        ad=0.29 as=0.29 pd=2.58 ps=2.58
xk_bpc   vbpc   pdb_a  avdd   avdd  sky130_fd_pr__pfet_01v8  w=1 l=0.5
+        ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
