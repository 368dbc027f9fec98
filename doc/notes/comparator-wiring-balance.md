# Comparator trip points moved by unequal wiring

The first drawing of comp_hi placed each row's devices as translated copies
with one met2 track a net across the row, x1 and x2 on adjacent tracks, and
clk on one side of the cell only. Its extracted netlist tripped 11.4 mV
below the tap in the trip bench at tt without mismatch (`signoff sim
signoff/comp_hi.toml trip --corner tt --samples 0`), against 0.6 mV above
it on the schematic. A second drawing, mirrored with split tracks but with
every twist's met3 path on the left net, tripped 7.6 mV above.

The StrongARM's light internal nodes make it very sensitive to wiring. On
the schematic, 0.5 fF added from x1 to avss moved the trip point by
25 mV, and 0.5 fF on outn by 21 mV (same bench, tt, schematic with one
capacitor added). The extraction of the first drawing gave outp 0.7 fF less
to avdd than outn, and clk coupled 0.58 fF into outp against 0.25 fF into
outn.

Both comparators are now drawn as mirror images about one axis (MirrorMos,
mirror_pairs and Halves in layout/devices.py). Each row's tracks are split
at the axis, the left half carrying x1, outn or set where the right half
carries x2, outp or clr at the same height. Every cross-coupling is a twist
of two tracks at the axis, and each half of a split track is drawn as long
as the mirror image of the other. A twist's met3 path carries about 0.13 fF
more than its met2 path, so the two latch rows give it to opposite nets,
and the input pair gives it to x2, whose inner fingers carry less wiring
than the outer fingers of x1. clk, clkb and every supply run across the
cell and rise on both sides. In comp_lo the clock inverter sat 0.9 um from
the gate drop of the buffer on outb and added 0.2 fF from clk to outb. It
now stands at the right end of the logic rows with the clock tracks
nearest the devices, so none of its drops crosses a track of outa or outb.

The extracted totals after these changes are given in the following table
(`signoff extract`, Magic's wiring capacitance only).

| Cell | x1 - x2 (fF) | outn - outp, outa - outb (fF) | Trip point, extracted, tt (mV) | Schematic (mV) |
|---|---|---|---|---|
| comp_hi | +0.067 | +0.003 | +1.88 | +0.63 |
| comp_lo | -0.047 | -0.009 | -1.37 | -0.62 |
