model macro: whole macro with its controller at 100 nA
* ============================================================================
* macro.sp  Transistor macro at 100 nA for the model's agreement
* ============================================================================

.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cruvet_ctrl.vvp"]
+                         delay = 1n
.include $ROOT/benches/macro.inc

* Supplies and controller inputs
Vavdd avdd 0 {vdd}
.include $ROOT/benches/clock.inc
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd})
Ven   en_a    0 {dvdd}
Vcds  cds_a   0 {dvdd}

Iel counter el_source 100n

* The step benches' 20 ns limit, so the readings match theirs
.tran 50n 230u 0 20n
.save v(vheld) v(hold) v(valid) v(zero) v(r0) v(r1) v(r2) v(rst) v(settled)

.control
run
linearize vheld hold valid zero r0 r1 r2 rst settled
set wr_singlescale
set wr_vecnames
wrdata macro.dat vheld hold valid zero r0 r1 r2 rst settled
.endc
.end
