power_on: whole macro from power-on with a negative electrode current
* ============================================================================
* power_on.sp  First valid reading after rst_n at negative current
* ============================================================================
* The current flows from the operating point on, where the controller's
* levels are undefined and nothing but the clamp bounds we below avss. rst_n
* holds the analog part powered down until its release, then the wake-up
* path starts it.

.param iel = -250n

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

Iel counter el_source {iel}

* Feedback capacitance of this corner, read between 10 and 70 us
.include $ROOT/benches/feedback.inc

.tran 50n 80u 0 20n
.save v(vheld) v(hold) v(valid) v(zero) v(r0) v(r1) v(r2) v(rst) v(we) v(rst_n_a)
+     i(vel) i(vc5_we) i(vc40_we)

.control
run
let iel = i(vel)
let ic5 = -i(vc5_we)
let ic40 = -i(vc40_we)
let rst_n_level = v(rst_n_a)
linearize vheld hold valid zero r0 r1 r2 rst we iel rst_n_level ic5 ic40
set wr_singlescale
set wr_vecnames
wrdata power_on.dat vheld hold valid zero r0 r1 r2 rst we iel rst_n_level ic5 ic40
.endc
.end
