# Wake-up after a long sleep

In the first macro nothing held we, out and vcm in sleep. At +250 nA the
range switch's S1 junction conducted once we was about 0.55 V above vcm,
and the nodes rose together above avdd. At -250 nA nothing bounded we below
avss. After 10 ms asleep the wake-up took 59 us at +250 nA and 181 us at
-250 nA against 20 us.

keeper now holds out in sleep, and through the closed reset switch we,
within 0.27 V of avdd/2 at any current from -1 uA to +1 uA, from an
always-on PMOS-stack reference of 4 to 7 nA and class-AB followers. With
only the keeper, vcm still floated on its capacitor and drifted 0.4 mV/ms at
tt, and a floating vs could pull S1's well below we. Both are now tied to
out in sleep by low-Vt transmission gates, so every node of the integrator
sleeps at one level.

benches/sleep.sp sleeps 2 ms at each sign and reports how far we, out and
vcm move over the last millisecond (rows sleep_still, at most 1 mV, and
sleep_rails). Once that is under 1 mV the sleep is stationary, and the
bench's wake-up stands for the one after any longer sleep.
