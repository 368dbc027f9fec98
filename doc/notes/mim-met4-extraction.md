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

That field is now taken by a met3 guard on avss round the 5 pF unit
(doc/notes/mim-spacing-met3.md gives its spacing). The coupling from out to
we and to x35 must stay at most 2.5 fF in all, 0.05 % of 5 pF, for the error
of V_zero - V_signal. The figures of build/extracted/integrator.spice for
each step of the drawing are given in the following table.

| Drawing | out to we (fF) | out to x35 (fF) |
|---|---|---|
| Four pads on every unit, no guard | 3.25 | 11.38 |
| Guard, four pads on the 5 pF unit | 3.20 | 0.95 |
| Guard, one 3 um pad and a 2 um bridge on the 5 pF unit | 1.07 | 0.95 |
| Guard, one 1.2 um pad and a 1.2 um bridge, out wire under met3 on avss | 0.76 | 0.77 |

The guard alone left out to we where it was, because nearly all of it came
from the met4 of the 5 pF unit's own pads and bridges over its bottom plate,
which Magic reads as described above. That unit is now contacted through one
short pad on its top edge and a narrow bridge to the unit above. The other
units keep four pads each. The out wire leaves through a via2 inside the
guard and runs under it in met2, then under the met3 that joins the guard to
the dummies of row 1.

The step bench at tt on the extracted core then read 0.321 % and 0.4815 mV
(vcm residue 0.25 uV), so the row on the absolute error (at most 0.4 mV)
is still missed at tt. The readings of 250 nA on range 1 fall on three
levels 0.175 mV apart (0.087 %, 0.204 % and 0.321 %), and those of 45.5 nA on
range 2 read 0.129 %, or 0.445 mV on a 346 mV swing. The 1.5 fF that remains
accounts for 0.03 % of it.
