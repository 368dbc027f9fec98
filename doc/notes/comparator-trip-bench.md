# Comparator trip points read 35 mV outside the window

The model bench first measured the window comparators on a slow ramp from
1 kOhm against their ladder taps. Both trip points came out about 35 mV
outside the window at tt (comp_hi at 1.4317 V against a tap of 1.3959 V,
comp_lo at 0.3703 V against 0.4053 V). With those thresholds the model's
range 2 try at 100 nA aborted two cycles later than the transistor macro's,
so the two frame sequences parted after the first completed reading.

The transistor record of the step bench at tt placed the real trip point
elsewhere. The range 3 try at 45.54 nA aborted on the strobe at which out
was 0.3998 V, and the strobe before it, at 0.4089 V, passed. The lower trip
point in the macro therefore lies within a few mV of its tap.

The bench, not the comparator, was wrong. Each strobe draws a short current
through the input pair's gate capacitance. From 1 kOhm with nothing else on
the node this current moved the input by tens of mV during the decision,
while out in the macro carries the sample-and-hold's tracking load and its
wiring. With 2.5 pF on each ramped input, the largest load that the
architecture allows on out while tracking, the same bench gives comp_hi
0.4 mV above its tap and comp_lo 0.1 mV below it at tt, and the model's
frames start with the transistors' frame for frame (`signoff sim
signoff/cruvet.toml model --corner tt`, schematic comparators, extracted
integrator and sample-and-hold).
