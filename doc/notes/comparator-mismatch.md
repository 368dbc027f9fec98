# Comparator mismatch against its budget share

The first trip rows held each of five mismatch samples within 20 mV of the
tap at tt, which is the 15 mV that the window budget gives to three sigma of
comparator mismatch plus 5 mV of systematic error. The comments in
cells/comp_hi.sp expected a sigma near 5 mV. The samples show more than twice
that, as given in the following table.

| Run | Netlist | Five trip points (mV) |
|---|---|---|
| `signoff run -j 2 signoff/comp_hi.toml`, tt | extracted | 17.88, 21.88, 4.63, -12.12, 11.38 |
| `signoff sim signoff/comp_hi.toml trip --corner tt --schematic --samples 5` (ramp of 25 mV) | schematic | -20.30 to 12.30, sigma 12.5 |
| `signoff run -j 2 signoff/comp_lo.toml`, tt | extracted | 9.88, -9.87, 15.63, 16.63, -7.87 |

comp_hi missed that row at sample 2 and comp_lo met it with 3.4 mV to
spare. The extracted and schematic samples of one seed are different
draws, because the extraction has more devices.

The layout adds little. Without mismatch the extracted trip points lie
within 1.9 mV of the tap at every corner, as given in the following table
(`signoff sim signoff/BLOCK.toml trip --corner CORNER --samples 0`).

| Cell | tt (mV) | ss_cold (mV) | ff_hot (mV) |
|---|---|---|---|
| comp_hi | 1.88 | 1.63 | 1.88 |
| comp_lo | -1.37 | -0.87 | -1.87 |

The sources were found by shifting one gate of each matched pair by
20 mV in a copy of the schematic deck at tt without mismatch, run in
ngspice with the sign-off's `ngbehavior=hsa`. The trip point of comp_hi
moved by 20.0 mV for XMI1, 10.5 mV for XMN1, 0.25 mV for XMR3 and not at
all for XMP1 or XMR1. With the kit's threshold mismatch of 3.356 mV um for
nfet_01v8, the input pair (2 um by 0.3 um) contributes a sigma of 6.1 mV and
the regenerative NMOS (1 um by 0.15 um) 6.4 mV, 8.9 mV together before the
kit's other mismatch parameters. The 5 mV in the schematic's comment counts
the input pair's threshold alone.

## Fix

The limit of each sample is 18 mV: the 15 mV of mismatch and the
comparators' 3 mV of the shared 10 mV, since refgen's row takes 7 mV for
the ladder. comp_hi's input pair is now 4/0.6 and its regenerative NMOS
2/0.3, four times the area each at the same W/L. `signoff run -j 3
signoff/comp_hi.toml` then gave 14.38, 0.38, 8.63, 11.88 and 14.63 mV on
the extracted layout at tt.

The same change in comp_lo (input pair 4/0.7, regenerative PMOS 4/0.3)
gave 4.13, 16.63, -12.37, -3.37 and -20.62 mV, a miss. The same shift of
20 mV on one gate, in the schematic at tt without mismatch, moved the trip
point by 20.0 mV for XMI1 and 24.5 mV for XMP1, so in comp_lo the
regenerative PMOS reaches the input a little more than the pair. A
regenerative PMOS of 8/0.6 made it worse: 20 mV on XMP1 moved the trip
point beyond the bench's 40 mV ramp, 20 mV on XMN1 moved it 17.5 mV, and
one of five samples found no trip point at all. comp_lo keeps its first
sizes, with which the five samples lie within 16.63 mV (table above). Its
spread is still wider than the budget's sigma of 5 mV, and five samples
say little about three sigma, so the macro's margin beyond the window
rests on the OTA's 50 mV rather than on this row.
