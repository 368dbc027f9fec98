step: whole macro on 250 nA, 45.54 nA and 250 nA
* ============================================================================
* step.sp  Range choice and reading on the electrode step
* ============================================================================

.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cruvet_ctrl.vvp"]
+                         delay = 1n
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/cruvet.sp
.include $ROOT/benches/macro.inc

* Supplies and controller inputs
Vavdd avdd 0 {vdd}
Vclk  clk_a   0 PULSE(0 {dvdd} 0.5u 2n 2n 498n 1u)
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd})
Ven   en_a    0 {dvdd}
Vcds  cds_a   0 {dvdd}

* Electrode current: 250 nA, 45.54 nA, 250 nA with 1 us edges
Iel counter el_source PWL(0 250n 330u 250n 331u 45.54n 860u 45.54n 861u 250n)

* Feedback capacitance of this corner, from copies of fbcap ramped apart
Vc5_we   c5_we  0 {vdd / 2}
Vc5_out  c5_out 0 PWL(0 {vdd / 2} 1200u {vdd / 2 - 0.6})
xc5      c5_we c5_out c5_we 0 fbcap
Vc40_we  c40_we 0 {vdd / 2}
Vc40_out c40_out 0 PWL(0 {vdd / 2} 1200u {vdd / 2 - 0.6})
xc40     c40_we c40_out c40_out 0 fbcap

.tran 50n 1200u
.save v(vheld) v(hold) v(valid) v(zero) v(r0) v(r1) v(r2) v(rst) v(over) v(settled)
+     v(vcm) v(we) v(xmac.out) i(vel) i(vc5_we) i(vc40_we)

.control
run
let iel = i(vel)
let ic5 = -i(vc5_we)
let ic40 = -i(vc40_we)
let vout = v(xmac.out)
linearize vheld hold valid zero r0 r1 r2 rst over settled vcm vout we iel ic5 ic40
set wr_singlescale
set wr_vecnames
wrdata step.dat vheld hold valid zero r0 r1 r2 rst over settled vcm vout we iel ic5 ic40
.endc
.end
