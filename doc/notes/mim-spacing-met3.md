# Met3 too close to a MIM of another net

The out connection of the 5 pF unit left its bottom plate through a met3 tab
1.1 um into the gap toward the 35 pF unit below, 1.05 um from that unit's
capm. Magic requires 1.34 um from capm to any met3 that is not its own
bottom plate (capm.11), which KLayout's deck does not check. The tab was
cut to 0.7 um.

The met3 guard round the 5 pF unit (doc/notes/mim-met4-extraction.md) must
keep the same distance from the capm on both sides of a gap. At the former
pitch of 52 um the capm of neighbouring units were 2.15 um apart, which
leaves no room for a guard, so the array pitch is now 54 um. The guard is
1.2 um wide, centred in the 4.15 um between capm, 1.475 um from each. The
out tab now lies inside the guard, 0.8 um long, with its via2 0.5 um from
its own capm.
