* ============================================================================
* macro.inc  Whole macro with its controller, iref and ADC load
* ============================================================================
* The deck defines the d_cosim model "controller" (it needs the project's
* path) and the sources clk_a, rst_n_a, en_a and cds_a.

* Controller through d_cosim
abridge_in  [clk_a rst_n_a en_a cds_a hi lo] [clk rst_n en cds hi_d lo_d] to_digital
actrl       [clk rst_n en cds hi_d lo_d]
+           [rst_d wide_d trk_d strb_d pd_d range2 range1 range0 valid_d zero_d hold_d over_d settled_d]
+           controller
abridge_ph  [rst_d wide_d trk_d strb_d pd_d] [rst wide trk strb pd] to_analog
abridge_st  [range2 range1 range0 valid_d zero_d hold_d over_d settled_d]
+           [r2 r1 r0 valid zero hold over settled] to_analog

.model to_digital adc_bridge in_low = {dvdd / 2} in_high = {dvdd / 2}
+                            rise_delay = 1n fall_delay = 1n
.model to_analog  dac_bridge out_low = 0 out_high = {dvdd} out_undef = {dvdd / 2}
+                            input_load = 1f t_rise = 2n t_fall = 2n

* Macro
xmac  we vheld vcm iref rst wide trk strb pd hi lo avdd 0 cruvet

* Chip side: buffered ADC input and a PMOS mirror that sources iref
Cadc  vheld 0 200f
Vref_supply ref_supply 0 {vdd}
Iref_bench  ref_diode 0 1u
xmref0 ref_diode ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58
xmref1 iref      ref_diode ref_supply ref_supply sky130_fd_pr__pfet_01v8 w=4 l=2
+      ad=1.16 as=1.16 pd=8.58 ps=8.58

* Electrode: source with 1 GOhm and 100 pF to a counter node that a
* potentiostat holds at vcm's nominal level, far slower than a frame
Vcounter counter_drive 0 {vdd / 2}
Rcounter counter_drive counter 1k
Rel  we counter 1G
Cel  we counter 100p
Vel  el_source we 0
