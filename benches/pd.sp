pd: whole macro asleep at 0 A, held in reset and after a sleep entry
* ============================================================================
* pd.sp  Analog power-down current at 0 A
* ============================================================================
* rst_n is held low for the first 1.2 ms, which powers the analog part down
* from the start. The macro then converts for 60 us, and en falls. pd rises
* 100 cycles later, and the clock stops 10 us after that, because every
* controller output is static in sleep. The post script averages the supply
* current over the last 0.5 ms of the reset and from 1 ms to 1.5 ms after pd
* rises.

.param release = 1200u
.param fall    = {release + 60.2u}
.param finish  = {fall + 100u + 1.55m}
.param count   = {floor((fall + 110u) / 1u)}

.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cruvet_ctrl.vvp"]
+                         delay = 1n
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/cruvet.sp
.include $ROOT/benches/macro.inc

* Supplies and controller inputs
Vavdd avdd    0 {vdd}
Vclk  clk_a   0 PULSE(0 {dvdd} 0.5u 2n 2n 498n 1u {count})
Vrstn rst_n_a 0 PWL(0 0 {release} 0 {release + 2n} {dvdd})
Vcds  cds_a   0 {dvdd}
Ven   en_a    0 PWL(0 {dvdd} {fall} {dvdd} {fall + 2n} 0)

Iel counter el_source 0

.tran 50n {finish}
.save v(pd) v(rst_n_a) i(vavdd)

.control
run
let idd = -i(vavdd)
let rst_n_level = v(rst_n_a)
linearize pd rst_n_level idd
set wr_singlescale
set wr_vecnames
wrdata pd.dat pd rst_n_level idd
.endc
.end
