# MIM capacitors read 4 % high after extraction

The first extraction of the sample-and-hold put 85 fF from held to bot
beside the 2 pF MIM device, and the integrator's feedback array gave 215 fF
from we to out and 1.49 pF from we to x35. That is 4.2 % on every unit, so
the extracted 5 pF unit would have read 5.21 pF while the benches take the
feedback capacitance from a schematic copy of fbcap.

Magic counts met4 over met3 (84 aF/um2, plus the fringe) wherever the top
plate's met4 covers the bottom plate, as if capm did not screen it. The
kit's drawing covers the whole capm with met4, so the overlap is counted
on top of the MIM model's own area capacitance. In silicon the met4 sits on
capm at the same potential and adds nothing.

The top plates are now contacted by two met4 strips, 0.61 um wide, along
opposite edges, each over a row of via3. The extracted coupling is then
18 fF from we to out (0.35 % of 5 pF), 118 fF from we to x35 and 9 fF from
held to bot. The bridges between units in the feedback array land on the
strips.
