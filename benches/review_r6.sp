review_r6: whole macro asleep during an upward try at 250 nA
* ============================================================================
* review_r6.sp  Wake-up after sleep entered during an upward try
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
Vcds  cds_a   0 {dvdd}

* The second upward try to range 2 is released at 283.52 us at tt (the
* first at 96.53 us, each aborted at k = 11). en falls at 290 us, k = 6.5 of
* that try, when a range 1 or zero frame would already have closed. The
* controller waits 100 cycles before the power-down, so en stays low 300 us.
Ven   en_a    0 PWL(0 {dvdd} 290u {dvdd} 290.002u 0 590u 0 590.002u {dvdd})

Iel   counter el_source 250n

.tran 50n 640u
.save v(vheld) v(hold) v(valid) v(zero) v(r0) v(r1) v(r2) v(rst) v(trk) v(wide)
+     v(pd) v(vcm) v(en_a)

.control
run
let en_level = v(en_a)
linearize vheld hold valid zero r0 r1 r2 rst trk wide pd vcm en_level
set wr_singlescale
set wr_vecnames
wrdata review_r6.dat vheld hold valid zero r0 r1 r2 rst trk wide pd vcm en_level
.endc
.end
