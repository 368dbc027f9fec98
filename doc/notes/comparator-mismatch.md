# Comparator mismatch three times its budget share

The trip rows hold each of five mismatch samples within 20 mV of the tap
at tt, which is the 15 mV that the window budget gives to three sigma of
comparator mismatch plus 5 mV of systematic error. The comments in
cells/comp_hi.sp expect a sigma near 5 mV. The samples show more than twice
that, as given in the following table.

| Run | Netlist | Five trip points (mV) |
|---|---|---|
| `signoff run -j 2 signoff/comp_hi.toml`, tt | extracted | 17.88, 21.88, 4.63, -12.12, 11.38 |
| `signoff sim signoff/comp_hi.toml trip --corner tt --schematic --samples 5` (ramp of 25 mV) | schematic | -20.30 to 12.30, sigma 12.5 |
| `signoff run -j 2 signoff/comp_lo.toml`, tt | extracted | 9.88, -9.87, 15.63, 16.63, -7.87 |

comp_hi misses its row at sample 2 and comp_lo meets it with 3.4 mV to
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

Meeting 15 mV at three sigma needs about four times the area in both the
input pair and the regenerative NMOS of comp_hi. comp_lo, whose samples
spread alike, was not analysed this way. Resizing changes cells/comp_hi.sp
and cells/comp_lo.sp, with which the macro was signed off, so the
schematics are kept and comp_hi's row stands missed until the sizes are
decided.
