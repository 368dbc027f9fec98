* ============================================================================
* fbcap.sp  Integrator feedback capacitors, 5 pF and 35 pF
* ============================================================================
* Eight matched 5 pF units of cap_mim_m3_1 and four from we to avss. Every
* top plate (c0) is on we, so the met3 bottom plates and their substrate
* capacitance sit on driven nodes or avss.
* The model scales C with (w + dw)(l + dw) and uses mult only for mismatch,
* so each unit is its own instance.

.subckt fbcap we out x35 avss

* 5 pF, one unit
* 49.85 um square gives 5.00 pF at nominal ca and dw
xc5   we out sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* 35 pF, seven units
xc35a we x35 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc35b we x35 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc35c we x35 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc35d we x35 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc35e we x35 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc35f we x35 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xc35g we x35 sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

* we to avss, four units
* With the input open, we carried only its wiring and the loop crossed unity
* near 14 MHz with the fold node's pole far below: the L = 4 cascodes left no
* phase margin. 20 pF sets the open-input feedback factor near 0.2 (64 deg at
* tt, 66 deg at ff_hot). Four dummies of the array are drawn as these.
xcin1 we avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcin2 we avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcin3 we avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
xcin4 we avss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85

.ends fbcap
