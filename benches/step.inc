* ============================================================================
* step.inc  Macro, supplies and feedback copies of the step benches
* ============================================================================
* The deck adds the electrode current Iel and writes its record.

.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cruvet_ctrl.vvp"]
+                         delay = 1n
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/cruvet.sp
.include $ROOT/benches/macro.inc

* Supplies and controller inputs
* Each clock edge has a breakpoint 0.1 ns past the bridge's threshold, so the
* controller sees every edge after the same delay. Left to the time step, the
* release and the sample moved by up to 2 ns each, 0.2 mV at out on range 1.
Vavdd avdd 0 {vdd}
Vclk  clk_a   0 PWL(0 0 0.5u 0 0.5011u {0.55 * dvdd} 0.502u {dvdd} 1u {dvdd}
+                   1.0011u {0.45 * dvdd} 1.002u 0 1.5u 0) r=0.5u
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd})
Ven   en_a    0 {dvdd}
Vcds  cds_a   0 {dvdd}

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
