# Reset switch kicking vcm at each release

The R2 run (benches/review_r2.sp, 250 nA on range 1) read +0.90 % at tt and
+0.60 % at ff_hot, nearly all of the 1 % budget line for the zero frame.
vcm rose by 5 mV within 4 ns of the reset release and decayed through the
ladder tap (about 450 kOhm) against its 4 pF in about 1.8 us. out follows
vcm, so the zero sample at k = 2 carried about 1.8 mV of the kick and the
signal sample at k = 5 about 0.5 mV.

The kick is the switching charge of the reset T-switch, about 20 fC, that
reaches vcm through S3 when the switch opens. vcm is not only a quiet
reference with a gate on it, as first assumed.

The vcm capacitor was then raised to 16 pF, which turns the same charge into about
1.3 mV and slows its decay, so the two samples carry nearly the same residue
(0.34 mV net in the run). The same run then read +0.19 % at tt (schematic).

## Wake-up through the larger capacitor

With 16 pF the wake bench failed at ff_hot: 59 us at both current signs
against 20 us. vcm floats in sleep, because power-down opens the ladder at
both ends, and the off-leakage of the short-channel ladder switches moved it
by about 90 mV in 200 us. At the release it returned with 7.2 us (450 kOhm
against 16 pF), so the first held value was 6.5 mV off and only the second
reading came within 1 %.

The ladder switches now have L = 1 um, and the vcm capacitor is 8 pF
(3.6 us). The wake bench then gave 18 us at ff_hot at both signs, with vcm
moved by 56 mV in sleep and the first held value 0.3 mV from the one before
the sleep (schematic). The R2 run reads +0.49 % at tt and +0.28 % at ff_hot
with 8 pF, between the 4 pF and 16 pF figures.
