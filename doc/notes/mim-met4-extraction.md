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

Two met4 strips along opposite edges still gave 18 fF from we to out, most
of it the fringe of the strips. Each top plate is now contacted through four
met4 pads of 3 um by 0.8 um, one at the middle of each edge, each over a row
of via3, and the 2 um bridges between units land on them. The extraction
then gives 3.2 fF from we to out (0.06 % of 5 pF), 29 fF from we to x35 and
3 fF from held to bot.

The step bench at tt reads the current through the feedback capacitance of
a schematic copy of fbcap, so any wiring capacitance from out to we, or to
x35 while S4 holds it at we, shows up as reading error. It gave 0.25 % on
the schematic, 0.92 % with the met4 strips and 0.59 % with the pads. What
remains is mostly the lateral field between the centre unit's bottom plate
and its 35 pF neighbours (11 fF from out to x35).
