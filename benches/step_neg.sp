step_neg: whole macro on -250 nA, -45.54 nA and -250 nA
* ============================================================================
* step_neg.sp  Range choice and reading on the negative step
* ============================================================================

.include $ROOT/benches/step.inc

* Electrode current: -250 nA, -45.54 nA, -250 nA with 1 us edges
* The current flows from power-on, as in the step bench, so the operating
* point holds we on the clamp below avss until the keeper and then the reset
* loop bring it back.
Iel counter el_source PWL(0 -250n 330u -250n 331u -45.54n 860u -45.54n 861u -250n)

.control
run
let iel = i(vel)
let ic5 = -i(vc5_we)
let ic40 = -i(vc40_we)
let vout = v(xmac.out)
linearize vheld hold valid zero r0 r1 r2 rst over settled vcm vout we iel ic5 ic40
set wr_singlescale
set wr_vecnames
wrdata step_neg.dat vheld hold valid zero r0 r1 r2 rst over settled vcm vout we iel ic5 ic40
.endc
.end
