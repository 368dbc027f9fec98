# Contact and met2 spacing in the comparator layouts

The first runs of layout/comp_hi.py and layout/comp_lo.py failed two groups
of rules in both Magic and KLayout.

| Rule | Cause | Fix |
|---|---|---|
| licon.2, mcon.2 (ct.2) | Taps of the hand-placed rows ran to a gate pad's edge, a length off the 10 nm grid, so `cuts` placed contact centres on the 2.5 nm grid and their snapping gave spacings of 0.165 um | Every tap runs between the supply columns, a length on the 10 nm grid |
| m2.2, met2.2 | In comp_lo's input pair the met2 pad of the twist's via2, 0.9 um from the axis, ended 0.085 um from the via1 pad of the inner fingers' sources on the same track, and the two pads left notches narrower than 0.14 um | That twist crosses 0.8 um from the axis |
