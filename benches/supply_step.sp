supply_step: two copies of the macro on one controller, one with 10 mV steps of avdd
* ============================================================================
* supply_step.sp  Reading moved by a 10 mV step of avdd in mid-frame
* ============================================================================
* Both copies take the controller's levels, and the controller takes the
* steady copy's comparators, so both integrate exactly the same frames. At
* 45.54 nA from power-on the controller climbs through ranges 0, 1 and 2 in
* its first three readings, and avdd of the stepped copy steps 10 mV in the
* middle of each of their signal frames: up on range 0, down on range 1 and
* up again on range 2. The frames follow from the controller's rules (first
* release on the 12th edge after the wake-up edge at 2.5 us, then 22 cycles
* to a zero frame and 19 to the next signal frame); the post script checks
* that each step lies inside its signal frame.

.param iel   = 45.54n
.param edge  = 100n
.param step0 = 17.25u
.param step1 = 58.25u
.param step2 = 116.25u
.param delta = 10m

.model controller d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cruvet_ctrl.vvp"]
+                         delay = 1n
.include $ROOT/cells/integrator.sp
.include $ROOT/cells/cruvet.sp
.include $ROOT/benches/macro.inc

* ---------------------------------------------------------------------------
* Steady copy, controller inputs
* ---------------------------------------------------------------------------
Vavdd avdd 0 {vdd}
.include $ROOT/benches/clock.inc
Vrstn rst_n_a 0 PWL(0 0 2.2u 0 2.202u {dvdd})
Ven   en_a    0 {dvdd}
Vcds  cds_a   0 {dvdd}
Iel   counter el_source {iel}

* ---------------------------------------------------------------------------
* Stepped copy with its own electrode, iref and ADC load
* ---------------------------------------------------------------------------
Vstep avdd_s 0 PWL(0 {vdd} {step0} {vdd} {step0 + edge} {vdd + delta}
+                  {step1} {vdd + delta} {step1 + edge} {vdd}
+                  {step2} {vdd} {step2 + edge} {vdd + delta})
xsup  we_s vheld_s vcm_s iref_s rst wide trk strb pd hi_s lo_s avdd_s 0 cruvet
Cadc_s    vheld_s 0 200f
xmref2    iref_s ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+         ad=1.16 as=1.16 pd=8.58 ps=8.58
Rcounter2 counter_drive counter_s 1k
Rel_s     we_s counter_s 1G
Cel_s     we_s counter_s 100p
Vel_s     el_source_s we_s 0
Iel_s     counter_s el_source_s {iel}

* The range 2 reading's zero frame is held until about 167 us.
.tran 50n 185u 0 20n
.save v(vheld) v(vheld_s) v(hold) v(valid) v(zero) v(r0) v(r1) v(r2) v(rst) v(avdd_s)

.control
run
let supply = v(avdd_s)
linearize vheld vheld_s hold valid zero r0 r1 r2 rst supply
set wr_singlescale
set wr_vecnames
wrdata supply_step.dat vheld vheld_s hold valid zero r0 r1 r2 rst supply
.endc
.end
