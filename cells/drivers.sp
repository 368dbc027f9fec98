* ============================================================================
* drivers.sp  Switch-phase drivers from the controller levels
* ============================================================================
* Every device has L of 0.15 (NMOS) or 0.25 (PMOS) or longer, because the
* PMOS at L = 0.15 leaks about 27 nA/um at ff and 70 C. Delay stages use
* L = 2 devices, about 1.9 ns a stage at tt and 1.6 to 2.3 ns over corners.

.subckt drivers rst wide trk strb pd rst_on rst_onb ref_on ref_onb wide_on wide_onb
+ trk_on trk_onb bot_on strb_a pd_a pdb_a avdd avss

* ---------------------------------------------------------------------------
* Reference and reset T-switch phases
* ---------------------------------------------------------------------------
xrn1  rst_n   rst     avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp1  rst_n   rst     avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrn2  rst_b   rst_n   avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp2  rst_b   rst_n   avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* reference switch: S1 and its dummy, a few fF; drive kept from the T-switch
xfn3  ref_on  rst_n   avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp3  ref_on  rst_n   avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn4  ref_onb rst_b   avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfp4  ref_onb rst_b   avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* The reset switch opens three delay stages after the reference switch, so
* vref is frozen before the reset's charge reaches we. It closes with the
* reference switch at N + 1.
xqn1  rst_d1  rst_n   avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp1  rst_d1  rst_n   avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xqn2  rst_d2  rst_d1  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp2  rst_d2  rst_d1  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xqn3  rst_d3  rst_d2  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xqp3  rst_d3  rst_d2  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26

* rst_nx = nor(rst, rst_d3), low while either says closed
xxn1  rst_nx  rst     avss   avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xxn2  rst_nx  rst_d3  avss   avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xxp1  rst_xs  rst     avdd   avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xxp2  rst_nx  rst_d3  rst_xs avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xxn4  rst_bx  rst_nx  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xxp4  rst_bx  rst_nx  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* rst_on drives about 25 fF (S2n, S3p), rst_onb about 80 fF (S1, S2p, S3n)
xrn3  rst_on  rst_nx  avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp3  rst_on  rst_nx  avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn4  rst_onb rst_bx  avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp4  rst_onb rst_bx  avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Range T-switch phases
* ---------------------------------------------------------------------------
xwn1  wide_n  wide    avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwp1  wide_n  wide    avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwn2  wide_b  wide_n  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwp2  wide_b  wide_n  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xwn3  wide_on  wide_n avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp3  wide_on  wide_n avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwn4  wide_onb wide_b avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwp4  wide_onb wide_b avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Sample-and-hold phases
* ---------------------------------------------------------------------------
* At the fall of trk, bot_on falls after two gates, trk_on after two delay
* stages (about 4 ns) and bot_on rises again after five (about 9.5 ns).
xtn1  trk_n   trk     avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtp1  trk_n   trk     avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* delay stages
xdn1  trk_d1  trk_n   avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp1  trk_d1  trk_n   avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn2  trk_d2  trk_d1  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp2  trk_d2  trk_d1  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn3  trk_d3  trk_d2  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp3  trk_d3  trk_d2  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn4  trk_d4  trk_d3  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp4  trk_d4  trk_d3  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xdn5  trk_d5  trk_d4  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xdp5  trk_d5  trk_d4  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26

* top-plate gate, about 15 fF on each phase
xtn2  trk_on  trk_d2  avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtp2  trk_on  trk_d2  avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94
xtn3  trk_onb trk_on  avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xtp3  trk_onb trk_on  avdd avdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.49 as=0.49 pd=3.94 ps=3.94

* bot_on = nand(trk_n, trk_d5)
xbn1  bot_on  trk_n   bot_x avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn2  bot_x   trk_d5  avss  avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbp1  bot_on  trk_n   avdd  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbp2  bot_on  trk_d5  avdd  avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26

* ---------------------------------------------------------------------------
* Comparator strobe
* ---------------------------------------------------------------------------
* Four delay stages put strb_a about 8 ns after strb, after the top plate has
* opened, so comparator kickback never reaches the held charge.
xsn1  strb_n  strb    avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp1  strb_n  strb    avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn2  strb_d1 strb_n  avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp2  strb_d1 strb_n  avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn3  strb_d2 strb_d1 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp3  strb_d2 strb_d1 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn4  strb_d3 strb_d2 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp4  strb_d3 strb_d2 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26
xsn5  strb_d4 strb_d3 avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=2    ad=0.12 as=0.12 pd=1.42 ps=1.42
xsp5  strb_d4 strb_d3 avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=2    ad=0.24 as=0.24 pd=2.26 ps=2.26

* two StrongARM clock inputs, about 40 fF
xsn6  strb_a  strb_d4 avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp6  strb_a  strb_d4 avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---------------------------------------------------------------------------
* Power-down
* ---------------------------------------------------------------------------
xpn1  pd_n    pd      avss avss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpp1  pd_n    pd      avdd avdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpn2  pd_a    pd_n    avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp2  pd_a    pd_n    avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn3  pdb_a   pd_a    avss avss sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpp3  pdb_a   pd_a    avdd avdd sky130_fd_pr__pfet_01v8 w=2    l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends drivers
