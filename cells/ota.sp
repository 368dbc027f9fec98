* ============================================================================
* ota.sp  Recycling folded-cascode OTA, low-Vt NMOS input
* ============================================================================
* Each input is split into two quarter devices. The b quarters feed PMOS
* diodes that drive 3:1 top sources on the opposite fold, so the fold current
* is recycled and Gm = 4 gm(quarter) for a supply of 4 x 7 uA at balance. The
* output current reaches 3 x 7 uA once the pair is steered, which a plain
* folded cascode with the same supply cannot give. vbp is not used here.
* Sizes are from build/gmid, gm/ID quoted at tt.

.subckt ota inp inn out vbn vbnc vbp vbpc avdd avss

* ----------------------------------------------------------------------------
* Input quarters and tail
* ----------------------------------------------------------------------------
* 3.5 uA each at 0.125 uA/um: gm/ID 23 (tt), 21 (ff_hot), Gm >= 0.28 mS
* Only the inn gates touch we, so we carries no junction.
xm1a  fold_r  inn  tail  avss  sky130_fd_pr__nfet_01v8_lvt  w=28 l=1 nf=4
+     ad=4.06  as=6.09  pd=29.16 ps=43.74
xm1b  dio_l   inn  tail  avss  sky130_fd_pr__nfet_01v8_lvt  w=28 l=1 nf=4
+     ad=4.06  as=6.09  pd=29.16 ps=43.74
xm2a  fold_l  inp  tail  avss  sky130_fd_pr__nfet_01v8_lvt  w=28 l=1 nf=4
+     ad=4.06  as=6.09  pd=29.16 ps=43.74
xm2b  dio_r   inp  tail  avss  sky130_fd_pr__nfet_01v8_lvt  w=28 l=1 nf=4
+     ad=4.06  as=6.09  pd=29.16 ps=43.74
* 16 units of the bias diode (2/2 at 1 uA, gm/ID 17, Vdsat about 0.1 V)
xm0   tail    vbn  avss  avss  sky130_fd_pr__nfet_01v8      w=32 l=2 nf=16
+     ad=4.64  as=5.22  pd=36.64 ps=41.22

* ----------------------------------------------------------------------------
* Recycling top mirrors, 3:1
* ----------------------------------------------------------------------------
* 0.25 uA/um: gm/ID 15, so Vdsat stays under the 0.16 V the cascode leaves
xm3b  dio_l   dio_l avdd avdd  sky130_fd_pr__pfet_01v8      w=14 l=1 nf=4
+     ad=2.03  as=3.05  pd=15.16 ps=22.74
xm3a  fold_l  dio_l avdd avdd  sky130_fd_pr__pfet_01v8      w=42 l=1 nf=12
+     ad=6.09  as=7.11  pd=45.48 ps=53.06
xm4b  dio_r   dio_r avdd avdd  sky130_fd_pr__pfet_01v8      w=14 l=1 nf=4
+     ad=2.03  as=3.05  pd=15.16 ps=22.74
xm4a  fold_r  dio_r avdd avdd  sky130_fd_pr__pfet_01v8      w=42 l=1 nf=12
+     ad=6.09  as=7.11  pd=45.48 ps=53.06

* ----------------------------------------------------------------------------
* PMOS cascodes
* ----------------------------------------------------------------------------
* 7 uA at W/L 42, same density as the vbpc diode. L of 4 for the output
* resistance: with L of 1 the gain fell to 17000 near 0.5 V at ss, 0 C, and
* the input error over a 0.33 V swing came out x21 as 0.37 mV at out.
* Eight fingers of 21 um, as drawn, so that no p+ lies over 15 um from an n-tap
xm5   mir     vbpc fold_l avdd sky130_fd_pr__pfet_01v8      w=168 l=4 nf=8
+     ad=24.36 as=30.45 pd=170.32 ps=212.9
xm6   out     vbpc fold_r avdd sky130_fd_pr__pfet_01v8      w=168 l=4 nf=8
+     ad=24.36 as=30.45 pd=170.32 ps=212.9

* ----------------------------------------------------------------------------
* NMOS cascodes and mirror
* ----------------------------------------------------------------------------
* 7 uA at W/L 14, same density as the vbnc diode, long as the PMOS ones.
* Four fingers of 14 um, as drawn, so that no n+ lies over 15 um from a p-tap
xm9   mir     vbnc bot_l avss  sky130_fd_pr__nfet_01v8      w=56 l=4 nf=4
+     ad=8.12  as=12.18 pd=57.16 ps=85.74
xm10  out     vbnc bot_r avss  sky130_fd_pr__nfet_01v8      w=56 l=4 nf=4
+     ad=8.12  as=12.18 pd=57.16 ps=85.74
* 7 uA at 0.5 uA/um, long for low 1/f noise: gm/ID 17
xm7   bot_l   mir  avss  avss  sky130_fd_pr__nfet_01v8      w=14 l=2 nf=2
+     ad=2.03  as=4.06  pd=14.58 ps=29.16
xm8   bot_r   mir  avss  avss  sky130_fd_pr__nfet_01v8      w=14 l=2 nf=2
+     ad=2.03  as=4.06  pd=14.58 ps=29.16

.ends ota
