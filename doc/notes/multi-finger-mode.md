# Mirror currents off by 13 % between plain ngspice and the benches

The sign-off runs use `ngbehavior=hsa`, which evaluates multi-finger devices
differently from plain ngspice. A pfet_01v8 of W 42 with nf 12 carried 13 %
more current in that mode, so mirror ratios sized from plain runs were off.

cruvet.gmid now runs its sweeps in the same mode, and every mirror in the
OTA and the bias block is drawn as fingers of its reference's unit width,
which match exactly in both modes.
