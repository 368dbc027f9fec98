* ============================================================================
* integrator.sp  Integrator with feedback capacitors and T-switches
* ============================================================================

.subckt integrator we out vcm vs vbn vbnc vbp vbpc rst_on rst_onb wide_on wide_onb
+ avdd avss

* Amplifier and feedback
xota   vcm we out vbn vbnc vbp vbpc avdd avss                ota
xcap   we  out x35 avss                                       fbcap

* Reset and range switches
xrst   we  out vs  rst_on rst_onb avdd avss                   tswitch
xrange x35 out we  vs  wide_on wide_onb avdd avss             tswitch_range

* ---------------------------------------------------------------------------
* Estimated wire loads
* ---------------------------------------------------------------------------
* These stand for the routing until the core is extracted, and are removed
* when the drawn block replaces the schematic.
* we: about 400 um of met2 at 0.1 fF/um to the OTA gate, both switches and
* the top-plate strap over the eight units
Cw_we  we  avss 40f
* out: 5 pF bottom plate (2500 um2 of met3 at 12.4 aF/um2, 31 fF) and about
* 500 um of met2 to the switches, sample-and-hold and comparators (50 fF)
Cw_out out avss 80f
* x35: seven bottom plates (17500 um2 at 12.4 aF/um2, 216 fF) and about
* 100 um of met2 to the range switch (10 fF)
Cw_x35 x35 avss 226f

.ends integrator
