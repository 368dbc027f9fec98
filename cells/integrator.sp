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

.ends integrator
