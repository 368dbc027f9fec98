* ============================================================================
* integrator.sp  Integrator with feedback capacitors and T-switches
* ============================================================================

.subckt integrator we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb
+ wide_on wide_onb avdd avss

* Amplifier and feedback
xota   vref we out vbn vbnc vbp vbpc avdd avss               ota
xcap   we  out x35 avss                                       fbcap

* Reset and range switches
xrst   we  out vs  rst_on rst_onb avdd avss                   tswitch
xrange x35 out we  vs  wide_on wide_onb avdd avss             tswitch_range

* ----------------------------------------------------------------------------
* Held reference
* ----------------------------------------------------------------------------
* The reference switch samples vcm onto vref through the reset and opens
* just before the reset switch, so vcm's noise and supply moves enter a
* reading once instead of x(1 + C_we/C_f). It is a T-switch whose middle
* node and return are vcm itself, so it reduces to S1 with its n-well on
* vcm: open, its channel and drain junction see only vref - vcm.
* Whatever charge S1 leaves on vref at the release is followed by the loop
* through the frame (x25 at out on range 1), so S1 is near minimum size and
* a half-size dummy on vref, gated in antiphase, takes its channel charge
* and overlap kick back.
* S1: W/L 0.84/0.35, about 30 kOhm at ss, 0 C, 1.71 V; tau 1 us on 30 pF
xref   vref ref_onb vcm  vcm sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
* dummy: half of S1's gate area, source and drain on vref
xrefd  vref ref_on  vref vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* C_ref, six 5 pF units in the feedback array's lower corner dummy places.
* The OTA's inp gates (about 0.3 pF to the tail) move vref by 5.6 uV at
* ff_hot within a range 1 frame at 250 nA with 15 pF. About 20 fF couple vref
* to nodes that follow avdd (the inp devices' drains fold_l and dio_r, and
* their wiring), so a step of avdd moves vref by dV x 20 fF / C_ref, which
* out carries x(C_f + C_we)/C_f: with 15 pF a 10 mV step in mid-frame moved
* a reading by 0.43 mV at ff_hot, 0.20 mV with 30 pF. kT/C is 12 uV rms a
* sample, and a leak onto vref counts x(C_f + C_we)/C_ref, about x4.
xcref1 vref avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcref2 vref avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcref3 vref avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcref4 vref avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcref5 vref avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcref6 vref avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* ----------------------------------------------------------------------------
* we clamp
* ----------------------------------------------------------------------------
* n+ in the substrate, the smallest contacted diffusion (0.29 x 0.25). It
* holds we within 0.8 V below avss when up to 1 uA flows out of we before
* the loop runs, and leaks 0.1 pA at 0.9 V reverse at ff_hot.
xclamp avss we sky130_fd_pr__diode_pw2nd_05v5 area=0.0725 perim=1.08

.ends integrator
