* ============================================================================
* sample_hold.sp  Bottom-plate sample-and-hold for the ADC input
* ============================================================================
* bot_on opens first and sets the sample instant, then the top-plate gate
* opens, then bot_on closes again and stays closed through the hold. With the
* bottom plate at avss the held node is the full 2 pF plus the ADC load.

.subckt sample_hold in held trk_on trk_onb bot_on avdd avss

* Hold capacitor
* 31.5 um square gives 2.00 pF at nominal, and keeps the tracking load on
* the integrator's out under 2.5 pF at the high capacitor corner
xch  held bot sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* Bottom-plate switch
* Source at avss, so the charge it leaves on the bottom plate does not
* depend on the signal
xbot bot  bot_on avss avss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* Top-plate transmission gate
* Low-Vt, so at ss, 0 C and 1.71 V the gate stays under 3.5 kOhm from 0.38 to
* 1.33 V; the standard pair reached 91 kOhm near 0.9 V and lagged a moving out
xtn  in   trk_on  held avss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtp  in   trk_onb held avdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Half-size dummies on held
xdn  held trk_onb held avss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp  held trk_on  held avdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sample_hold
