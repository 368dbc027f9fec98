# vcm kicked at each release

## Through S3

The first macro returned the reset T-switch's S3 charge to vcm, about 20 fC
at each release, and vcm decayed through the 450 kOhm ladder tap. While a
bench drove the electrode's counter node from vcm through an ideal follower
the electrode never saw it. With the counter node held by a DC source, vcm's
residue between k = 2 and k = N reached out multiplied by 1 + C_e/C_f, and
the step read +12 % at tt.

S3 of both T-switches now returns to vs, a node of its own, and vcm is
driven by vcm_buffer.

## Through the follower's reference

The first follower version drove vcm and vs from two copies of vcm_buffer on
the ladder's mid tap. The step at ss_cold still read 0.5 mV of absolute
error on range 2 (row limit 0.4 mV), with vcm 17 uV low at k = 2 and back by
k = N. Twice the capacitance on vcm and twice the follower's current changed
nothing, which ruled out charge on the vcm node itself. A probe run of the
tap showed two paths into the follower's reference:

- the vs follower's input gate coupled each S3 kick (7.6 mV on vs) back into
  the tap;
- the comparators' kickback on the window taps travelled down the ladder and
  moved the mid tap by 31 uV at the first strobe.

vtap and vs now each have a resistor string of their own, and the ladder
keeps only the window taps. The probe then showed vcm within 0.15 uV of its
level through a range 2 frame at ss_cold, and the step at ss_cold read an
absolute error of 0.14 mV with a vcm residue of 0.25 uV (schematic,
`signoff sim`).
