# P-diffusion too far from its n-well tap

Magic's full rules reported LU.3 (every p+ diffusion within 15 um of an
n-tap) on the T-switches. S1 and S2p have single 12 um fingers, and the
row's n-tap ran above its met2 tracks, about 17 um from the far end of
each finger. KLayout's deck does not check this rule.

Every PMOS row now has a second n-tap under its diffusion, contacted in li
and joined to the row's body strap at its left end. The source strips cross
it in met1.
