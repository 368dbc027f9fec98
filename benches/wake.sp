wake: whole macro woken after 200 us asleep at +250 nA and -250 nA, and after rst_n
* ============================================================================
* wake.sp  Wake-up from power-down at both current signs
* ============================================================================

.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cruvet_ctrl.vvp"]
+                         delay = 1n
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/cruvet.sp
.include $ROOT/benches/macro.inc

* Supplies and controller inputs
Vavdd avdd 0 {vdd}
.include $ROOT/benches/clock.inc
* rst_n released at +250 nA, and again at -250 nA after the second wake-up
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd} 1030.2u {dvdd} 1030.202u 0 1032.2u 0 1032.202u {dvdd})
Vcds  cds_a   0 {dvdd}
* Two sleeps of 200 us with power-down: first at +250 nA, then at -250 nA
Ven   en_a    0 PWL(0 {dvdd} 200u {dvdd} 200.002u 0 500u 0 500.002u {dvdd}
+                   700u {dvdd} 700.002u 0 1000u 0 1000.002u {dvdd})

Iel counter el_source PWL(0 250n 560u 250n 561u -250n)

* Feedback capacitance of this corner
.include $ROOT/benches/feedback.inc

.tran 50n 1100u
.save v(vheld) v(hold) v(valid) v(zero) v(r0) v(r1) v(r2) v(rst) v(pd) v(vcm) v(we)
+     v(settled) v(rst_n_a) i(vel) i(vc5_we) i(vc40_we)

.control
run
let iel = i(vel)
let ic5 = -i(vc5_we)
let ic40 = -i(vc40_we)
let rst_n_level = v(rst_n_a)
linearize vheld hold valid zero r0 r1 r2 rst pd vcm we settled iel rst_n_level ic5 ic40
set wr_singlescale
set wr_vecnames
wrdata wake.dat vheld hold valid zero r0 r1 r2 rst pd vcm we settled iel rst_n_level ic5 ic40
.endc
.end
