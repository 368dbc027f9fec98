# Integrator ringing after the release with we open

With nothing on we but its wiring, the feedback factor of the integrator is
near 1. The first leak runs oscillated after the reset release, at about
200 mV peak to peak on out at ff_hot, and at 44 MHz at ss_cold, where out
carried 60 mV and the NMOS cascode gate vbnc 30 mV. With the electrode's
100 pF on we a 44 MHz limit cycle of 30 mV stayed on vbnc at ss_cold.

Two causes were found. In the leak bench out had only its wire load, while
in operation the sample-and-hold tracks on out through the frame. The NMOS
cascodes' gate-drain capacitance also closes a loop from out through vbnc,
whose only load was the diode that sets it.

The leak bench now keeps the sample-and-hold on out, tracking as in
operation, and the bias block holds vbnc with 2 pF of MIM capacitance.
Decoupling all four bias lines instead made the ringing grow, so only vbnc is
decoupled.
