# P-diffusion too far from its n-well tap

Magic's full rules reported LU.3 (every p+ diffusion within 15 um of an
n-tap) on the T-switches. S1 and S2p have single 12 um fingers, and the
row's n-tap ran above its met2 tracks, about 17 um from the far end of
each finger. KLayout's deck does not check this rule.

Every PMOS row now has a second n-tap under its diffusion, contacted in li
and joined to the row's body strap at its left end. The source strips cross
it in met1.

The cascodes at L = 4 met the same limits. The PMOS cascodes are drawn in
eight fingers of 21 um, the longest that keeps the middle of a finger within
15 um of one of the row's two n-taps, so cells/ota.sp gives them nf = 8 and
the junction areas of that drawing. The NMOS cascodes, in four fingers of
14 um, then failed LU.2 (every n+ diffusion within 15 um of a p-tap) at the
top of their fingers. Their row's p-tap lies below three met2 tracks, about
18 um from the top of a finger, and the tail row above is narrower, so its
tap does not reach the left half of the cascodes. Every NMOS row now has a
second p-tap under its diffusion as well, tied in li to the row's avss
strap. KLayout's deck did not report LU.2 either.
