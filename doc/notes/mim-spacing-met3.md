# Met3 tab too close to a MIM of another net

The out connection of the 5 pF unit left its bottom plate through a met3 tab
1.1 um into the gap toward the 35 pF unit below, 1.05 um from that unit's
capm. Magic requires 1.34 um from capm to any met3 that is not its own
bottom plate (capm.11), which KLayout's deck does not check.

The tab is now 0.7 um long, which leaves 1.45 um, and the via2 to the met2
exit sits 0.45 um from its own capm.
