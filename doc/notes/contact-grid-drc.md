# Contact rules at the ends of strips

The first runs of the layout script failed three contact rules.

| Rule | Cause | Fix |
|---|---|---|
| m1.5, met1.5 | Source and drain strips ended in met1 flush with their last mcon | Each strip runs 0.06 um past the mcon at its free end |
| via3.2 | The via3 rows along the edges of a MIM placed a second cut on each corner | One row along each of two opposite edges only |
| licon.1, li.5 | Cut centres off the 5 nm grid were snapped edge by edge, which made some licons 0.165 um wide | Centres are snapped before the cut is drawn |
