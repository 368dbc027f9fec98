* ============================================================================
* cruvet.sp  Analog part of the cruvet macro
* ============================================================================
* The range controller is SystemVerilog and runs beside this netlist through
* d_cosim. Its levels enter on rst, wide, trk, strb and pd, and every one of
* them reaches a switch only through the drivers.

.subckt cruvet we vheld vcm iref rst wide trk strb pd hi lo avdd avss

* Bias and references
* vcm_gen runs awake and asleep, so the pin and the electrode keep one level
xbias  iref pd_a pdb_a vbn vbnc vbp vbpc avdd avss                bias
xref   pd_a pdb_a vs vth_hi vth_lo avdd avss                      refgen
xcm    vcm avdd avss                                              vcm_gen

* Integrator and hold
* The OTA's reference is sampled from vcm inside the integrator and frozen
* at every release
xint   we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb ref_on ref_onb
+      wide_on wide_onb avdd avss                                 integrator
xsh    out vheld trk_on trk_onb bot_on avdd avss                  sample_hold

* Sleep keeper
* The reset switch is closed in sleep, so servoing out to vcm holds we
xkeep  out vcm vs pd_a pdb_a avdd avss                            keeper

* Window comparators
xhi    out vth_hi strb_a hi avdd avss                             comp_hi
xlo    vth_lo out strb_a lo avdd avss                             comp_lo

* Switch phases
xdrv   rst wide trk strb pd rst_on rst_onb ref_on ref_onb wide_on wide_onb
+      trk_on trk_onb bot_on strb_a pd_a pdb_a avdd avss           drivers

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* vcm: about 300 um of met2 from its generator to the integrator, the keeper
* and the pin
Cw_vcm   vcm    avss 30f
* vs: about 300 um of met2 from its string to both switches
Cw_vs    vs     avss 30f
* strb_a: about 300 um of met1 to both comparators
Cw_strb  strb_a avss 30f
* vheld: about 200 um of met2 to the pin
Cw_vheld vheld  avss 20f

.ends cruvet
