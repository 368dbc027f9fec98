sleep: whole macro asleep for 4 ms at +250 nA, -250 nA and 0 A, and woken
* ============================================================================
* sleep.sp  Stationary sleeps at both signs and at 0 A
* ============================================================================

.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cruvet_ctrl.vvp"]
+                         delay = 1n
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/cruvet.sp
.include $ROOT/benches/macro.inc

* ---------------------------------------------------------------------------
* Sleep timing
* ---------------------------------------------------------------------------
* The post script takes how far we, out and vcm move over the last 1 ms of
* each sleep, and compares we and vcm at the end of each sleep with their
* level in the powered wait before it, where the reset loop holds we. Under
* 1 mV of move the sleep is stationary, and a wake-up from it stands for one
* after any longer sleep. The three sleeps are at +250 nA, -250 nA and 0 A.
* en falls 0.3 us before a rising clock edge, so pd rises 100 edges later
* and falls again exactly asleep after that. At tt each of the first two
* falls comes into the hold of a range 1 signal frame, so valid stays high
* through both powered waits.
* vcm comes from a generator of a few GOhm, where ngspice's default gmin
* across each junction on the net would pull it by about 1 pA a junction,
* and the set of junctions on vcm differs awake and asleep.
.options gmin=1e-15

* Each sleep lasts 4 ms: at ss_cold the keeper takes about 2 ms to settle
* after an entry at 0 A, where its followers idle at a few nA
* (doc/notes/keeper-sleep-entry.md).
.param asleep = 4m
.param fall1  = 130.2u
.param wake1  = {fall1 + 100u + asleep}
.param flip   = {wake1 + 150u}
.param fall2  = {wake1 + 292u}
.param wake2  = {fall2 + 100u + asleep}
.param still  = {wake2 + 150u}
.param fall3  = {wake2 + 200u}
.param wake3  = {fall3 + 100u + asleep}
.param finish = {wake3 + 30u}

* The clock stops about 10 us after pd rises and starts again 20 us before
* en rises, on the same edge grid. Every controller output is static while
* pd is high, so the analog part sees the same inputs, and the clock edges
* would otherwise double the time points of each sleep.
.param count1 = {floor((fall1 + 110u) / 1u)}
.param start2 = {wake1 - 19.7u}
.param count2 = {floor((fall2 + 110u - start2) / 1u)}
.param start3 = {wake2 - 19.7u}
.param count3 = {floor((fall3 + 110u - start3) / 1u)}
.param start4 = {wake3 - 19.7u}

* ---------------------------------------------------------------------------
* Supplies, controller inputs and electrode
* ---------------------------------------------------------------------------
Vavdd avdd    0 {vdd}
Vclk1 clk_a   clk_b PULSE(0 {dvdd} 0.5u     2n 2n 498n 1u {count1})
Vclk2 clk_b   clk_c PULSE(0 {dvdd} {start2} 2n 2n 498n 1u {count2})
Vclk3 clk_c   clk_d PULSE(0 {dvdd} {start3} 2n 2n 498n 1u {count3})
Vclk4 clk_d   0     PULSE(0 {dvdd} {start4} 2n 2n 498n 1u)
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd})
Vcds  cds_a   0 {dvdd}
Ven   en_a    0 PWL(0 {dvdd} {fall1} {dvdd} {fall1 + 2n} 0 {wake1} 0 {wake1 + 2n} {dvdd}
+                   {fall2} {dvdd} {fall2 + 2n} 0 {wake2} 0 {wake2 + 2n} {dvdd}
+                   {fall3} {dvdd} {fall3 + 2n} 0 {wake3} 0 {wake3 + 2n} {dvdd})

Iel   counter el_source PWL(0 250n {flip} 250n {flip + 1u} -250n {still} -250n {still + 1u} 0)

.tran 50n {finish}
.save v(vheld) v(hold) v(valid) v(zero) v(r0) v(r1) v(r2) v(rst) v(trk) v(wide)
+     v(pd) v(vcm) v(we) v(xmac.out) v(en_a) v(rst_n_a) i(vel) i(vavdd)

.control
run
let en_level = v(en_a)
let out = v(xmac.out)
let iel = i(vel)
let idd = -i(vavdd)
let rst_n_level = v(rst_n_a)
linearize vheld hold valid zero r0 r1 r2 rst trk wide pd vcm we out en_level iel idd rst_n_level
set wr_singlescale
set wr_vecnames
wrdata sleep.dat vheld hold valid zero r0 r1 r2 rst trk wide pd vcm we out en_level iel idd rst_n_level
.endc
.end
