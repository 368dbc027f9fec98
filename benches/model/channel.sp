model channel: analog part on a fixed frame sequence
* ============================================================================
* channel.sp  Analog part of the macro on fixed switch phases
* ============================================================================
* The model bench appends the controller levels, the electrode current and
* the transient: a signal and a zero frame at each sign of 250 nA over 5
* cycles and 100 nA over 20 cycles on 5 pF, then of 2 uA over 5 cycles on
* 40 pF, placed on the clock edges as the controller places them. The levels rise in 2 ns like the controller's
* bridges. The record keeps the simulator's own time points, because the
* bottom plate opens for only a few ns at each sample.

* Macro, supplies, iref and ADC load
xmac  we vheld vcm iref rst wide trk strb pd hi lo avdd 0 cruvet
Vavdd avdd 0 {vdd}
Cadc  vheld 0 200f
Vref_supply ref_supply 0 {vdd}
Iref_bench  ref_diode 0 1u
xmref0 ref_diode ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref1 iref      ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

* Electrode to a counter node held at vcm's nominal level
Vcounter counter_drive 0 {vdd / 2}
Rcounter counter_drive counter 1k
Rel  we counter 1G
Cel  we counter 100p
Vel  el_source we 0

.save v(xmac.out) v(vheld) v(vcm) v(xmac.bot_on)
.control
run
let out = v(xmac.out)
let bot = v(xmac.bot_on)
set wr_singlescale
set wr_vecnames
wrdata channel.dat out vheld vcm bot
.endc
