# Bias copies read below their ratio of iref

The first bench of signoff/bias.toml loaded each OTA bias with a copy of
the device that it feeds: the tail (16 units of the vbn diode) with its
drain at 0.39 V, and each cascode over a bottom device of seven reference
units with its drain at vdd/2. The row held the worst copy to 5 % of its
ratio of iref and was missed at tt and ff_hot. The copies read the
currents in the following table, from `signoff run -j 2 signoff/bias.toml`
on the extracted layout. The schematic (`signoff sim signoff/bias.toml
branches --schematic`) gives the same figures to five digits, since the
extraction adds only capacitance and the bench is a DC operating point.

| Corner | Tail (%) | NMOS cascode (%) | PMOS cascode (%) |
|---|---|---|---|
| tt | -2.55 | -6.13 | -4.30 |
| ss_cold | +0.52 | -3.18 | -4.83 |
| ff_hot | -5.06 | -8.81 | -3.89 |

The diodes run at their own gate voltage (vbn 0.64 V at tt), while the
tail copy sits at 0.39 V and the bottom devices of the cascode copies at
the 0.17 V that the 160 kOhm strings leave them. Channel-length modulation
of those devices accounts for the shortfall, and it is largest at ff_hot.
The cascode copies' bottom devices are gated by vbn and vbp, which is not
how the OTA drives its cascodes (from its own mirror nodes mir and dio_l),
so that bench measured a circuit that the macro does not contain.

## Fix

The row now measures what the block itself sets: the vbp, vbpc and vbnc
branch currents against iref, with the limit of 5 % kept. The bench gives
the block a supply of its own and reads the two cascode branches from the
drop across their strings, against a copy of the string in the deck at
1 uA. The CI run's figures are in the README. On the extracted layout the
worst branch read 1.15 % at tt, 3.31 % at ss_cold and 3.34 % at ff_hot
(`signoff run -j 2 signoff/bias.toml` on the working tree of 412dce8 with this bench).

The copies stay in the bench and are printed as copy_error_pct, tail_pct,
ncas_pct and pcas_pct. Their miss stands as a listed finding in
signoff/pending. A schematic run of the OTA with the bias at tt, its inputs
and output at vdd/2, gave a tail of 15.6 uA against 16 and fold cascodes
of 5.46 uA against the 7 uA that cells/ota.sp's comment gives; both stand
beside it there. The macro's rows on the OTA (loop_pm, supply, the step
rows) are measured with these currents as they are.
