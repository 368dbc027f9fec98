# Wake-up after a long sleep

benches/sleep.sp sleeps the whole macro for 10 ms at +250 nA and at
-250 nA. It is the bench of the row sleep_wake (tt) and of the review run
review_c2 (``make review``, tt and ff_hot), whose post script prints more
detail. At tt and at ff_hot the first range 1 value within
1 % came 59 us after the power-down release at +250 nA and 181 us after it at
-250 nA, against the 20 us of the wake row, which the 200 us sleep of
benches/wake.sp meets. The held value was never disturbed while valid was
high, because the integrator stays in reset, powered, for 100 cycles after en
falls and valid falls with pd.

With positive current, once we is about 0.55 V above vcm the drain junction
of the range switch's S1, whose n-well sits at vcm in range 1, conducts into
vcm. we, out, vcm and the counter node then rise together to about
avdd + 0.58 V. After the release the OTA returns we within about 10 us, but
vcm returns only through the ladder tap, and the first sample carries the
residue. With negative current nothing clamps we in the bench. The reset
switch's S1 lets go near 0 V and we runs on far below avss, which a pad's
ESD diodes would stop on a chip.

No fix is built yet. Clamping out and vcm to one rail in sleep, with a fast
return of vcm at wake-up, and a clamp of we below avss, are the candidates.
The row sleep_wake stays in signoff/pending until the clamp is built.
