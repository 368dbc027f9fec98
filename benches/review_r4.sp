review_r4: whole macro at a constant 480 nA, readings on range 1
* ============================================================================
* review_r4.sp  Range 1 readings near full scale
* ============================================================================

.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cruvet_ctrl.vvp"]
+                         delay = 1n
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/cruvet.sp
.include $ROOT/benches/macro.inc

* ---------------------------------------------------------------------------
* Supplies, controller inputs and electrode
* ---------------------------------------------------------------------------
Vavdd avdd    0 {vdd}
Vclk  clk_a   0 PULSE(0 {dvdd} 0.5u 2n 2n 498n 1u)
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd})
Ven   en_a    0 {dvdd}
Vcds  cds_a   0 {dvdd}

* 96 % of range 1 full scale
Iel   counter el_source 480n

.tran 50n 300u
.save v(vheld) v(hold) v(valid) v(zero) v(r0) v(r1) v(r2) v(rst) v(trk) v(wide)
+     v(over) v(xmac.vth_lo)

.control
run
let vth_lo = v(xmac.vth_lo)
linearize vheld hold valid zero r0 r1 r2 rst trk wide over vth_lo
set wr_singlescale
set wr_vecnames
wrdata review_r4.dat vheld hold valid zero r0 r1 r2 rst trk wide over vth_lo
.endc
.end
