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
Vavdd avdd 0 {vdd}
.include $ROOT/benches/clock.inc
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd})
Ven   en_a    0 {dvdd}
Vcds  cds_a   0 {dvdd}

* Feedback capacitance of this corner
.include $ROOT/benches/feedback.inc

* A 20 ns step limit keeps the readings independent of the time points.
* With the default 50 ns, a reading on range 1 at 250 nA moved by up to
* 0.18 mV between runs with different time points.
.tran 50n 1200u 0 20n
.save v(vheld) v(hold) v(valid) v(zero) v(r0) v(r1) v(r2) v(rst) v(over) v(settled)
+     v(vcm) v(we) v(xmac.out) i(vel) i(vc5_we) i(vc40_we)
