# Risers beside a MIM's bottom plate

The first layout of vcm_gen failed DRC in both tools
(`signoff run -j 2 signoff/vcm_gen.toml`). Its met3 risers stood 1 um apart
in one column block, with the avss riser merged into the hold capacitor's
bottom plate and the start riser merged into the start-up capacitor's.

| Rule | Tool | Cause | Fix |
|---|---|---|---|
| capm.2b_a | KLayout | The deck takes the whole met3 polygon that holds a capm as bottom plate, riser included, and keeps 1.2 um from it to any other met3. The risers beside start and avss were 1 um away | The start and avss columns stand 2 um from their neighbours |
| capm.11 | Magic | The avss riser ran along the hold capacitor's edge 0.75 um from its capm, and Magic keeps 1.34 um between capm and any met3 that is not the plate's own surround | The riser stands 1.55 um from the capm and reaches the plate through a short met3 strip that ends on the capm's edge |

A riser that joins a bottom plate therefore needs 1.2 um to every other
met3 along its whole length, not only near the capacitor.
doc/notes/mim-spacing-met3.md gives the same capm.11 limit for the
integrator's array.
