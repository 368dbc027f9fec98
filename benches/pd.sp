pd: whole macro asleep
* ============================================================================
* pd.sp  Analog power-down current
* ============================================================================

.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cruvet_ctrl.vvp"]
+                         delay = 1n
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/cruvet.sp
.include $ROOT/benches/macro.inc

* Supplies and controller inputs
Vavdd avdd 0 {vdd}
.include $ROOT/benches/clock.inc
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd})
Vcds  cds_a   0 {dvdd}
Ven   en_a    0 0

Iel counter el_source 250n

.tran 50n 150u

.control
run
let idd = -i(vavdd)
linearize pd idd
set wr_singlescale
set wr_vecnames
wrdata pd.dat pd idd
.endc
.end
