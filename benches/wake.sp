wake: whole macro woken after 200 us asleep at +250 nA and -250 nA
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
Vclk  clk_a   0 PULSE(0 {dvdd} 0.5u 2n 2n 498n 1u)
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd})
Vcds  cds_a   0 {dvdd}
* Two sleeps of 200 us with power-down: first at +250 nA, then at -250 nA
Ven   en_a    0 PWL(0 {dvdd} 200u {dvdd} 200.002u 0 500u 0 500.002u {dvdd}
+                   700u {dvdd} 700.002u 0 1000u 0 1000.002u {dvdd})

Iel counter el_source PWL(0 250n 560u 250n 561u -250n)

.tran 50n 1060u

.control
run
let iel = i(vel)
linearize vheld hold zero r0 r1 r2 rst pd vcm we iel
set wr_singlescale
set wr_vecnames
wrdata wake.dat vheld hold zero r0 r1 r2 rst pd vcm we iel
.endc
.end
