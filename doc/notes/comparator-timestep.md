# Comparator decisions lost to the time step

The first StrongARM comparators drove their SR latch straight from the
regenerating nodes. In a 82 us ramp bench at tt the decisions came out
wrong by up to 115 mV of input and alternated from strobe to strobe, while
a run with a 0.05 ns maximum step gave a clean threshold within 2 mV.

Two causes were found. The latch's gate capacitance loaded the two halves
of the core unequally, depending on the state it held, so the previous
decision biased the next one. With ngspice's default tolerances the
regeneration, which completes in under 1 ns, was also taken in one or two
time steps.

Each core node now drives a small inverter, so both halves see equal loads
whatever the latch holds, and every bench runs with `reltol=1e-4` (ngspice
also sets `trtol=1` when XSPICE devices are present). With both, a static
input stepped by 4 mV a strobe gave the same decisions at a 100 ns maximum
step as at 0.05 ns, and the ramp bench fired at the first strobe past each
tap: comp_hi at 1.4025 V against a 1.3982 V tap, comp_lo at 0.3975 V
against 0.4010 V (tt, schematic).
