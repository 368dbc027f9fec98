# Slow vcm generator

vcm is now the output of vcm_gen, which runs awake and asleep and has no
power-down pin. Two equal PMOS diode stacks, each in a well tied to its own
source, divide avdd into mid. A subthreshold transconductor follows mid
onto 25 pF of MIM with a time constant of 7 ms at ff_hot and 0.13 s at
ss_cold, so vcm is one level in every mode and hears a supply step only over
milliseconds. The OTA's reference is sampled from vcm at every reset, so vcm
need not be stiff within a frame.

## 1 Figures

The figures below come from benches/vcm.sp, run by `signoff sim` with
bias, refgen, vcm_gen and keeper listed as cells (schematic, one run per
corner). The level and step copies carry an awake keeper's gates.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| vcm - avdd/2 (mV) | 0.078 | 0.040 | 0.123 |
| Supply current (nA) | 4.05 | 0.92 | 21.5 |
| Move 80 us after a 10 mV step of avdd (uV) | 3.0 | 2.0 | 30.1 |
| Noise, 1 Hz to 100 MHz (uV rms) | 19.4 | 7.2 | 27.3 |
| Difference of two samples 57 us apart (uV rms) | 1.10 | 0.50 | 3.03 |
| Kick per fC from the sampler (uV) | 39.6 | 35.5 | 44.6 |
| Power-on to within 1 mV (ms) | 9.9 | 39.6 | 8.3 |

Five mismatch samples at tt (`--samples 5`) put vcm between -1.53 and
+1.86 mV from avdd/2 (sigma 1.25 mV). vcm_gen holds no poly resistor, so
.noise carries only the transistors' noise.

## 2 Offset of the follower

At 12 to 280 pA per branch the input pair's drain conductance was a quarter
of its current per volt. With the mirror's drain about 0.2 V above vcm, the
follower sat 0.4 to 1.3 mV above mid. Cascodes gated from mid now hold both
input drains at one voltage, and the high-Vt mirror keeps its own drain near
vcm.

## 3 Power-on

The tail of 12 pA at ss_cold slews the 25 pF at 0.5 V/s, so vcm would take
about two seconds to rise. A switch from mid to vcm, closed by a node that
a MIM couples up with avdd, first did the start-up. With the switch open
its junction on vcm, under ngspice's default gmin of 1e-12 S, pulled vcm
3 mV low at ss_cold through the follower's output resistance. The coupled
node now adds the bias copy's full current to the tail instead, and nothing
but gates and the hold capacitor touches vcm.

A boost of a few microamperes through a short switch stalled vcm at 0.68 V
for as long as it lasted. The tail then exceeded what the 0.42/16 mirror
could carry, and the surplus flowed through the other input into vcm. The
boost is now a copy of the bias branch, a few nanoamperes.

## 4 Loads on vcm

The keeper's reference stack had its gate on vcm at first. Its channel sits
at avdd, and a 10 mV step of avdd reached vcm as 0.17 mV at tt and 0.22 mV
at ff_hot within 80 us (a copy of the step case with the stack on vcm). The
stack now has a divider of its own inside the keeper.

Any steady current into vcm moves it by the follower's output resistance,
1/gm: about 0.3 GOhm at ff_hot and 5 GOhm at ss_cold. A junction leaking
1 pA therefore shifts vcm by up to 5 mV at ss_cold, and so does ngspice's
gmin across every junction on vcm. benches/vcm.sp and benches/keeper.sp set
gmin to 1e-15 S for that reason. Whole-macro runs at the default gmin will
show vcm shifted by the junctions that other blocks put on vcm. The
reference sampler's charge is harmless only because it nets to zero over a
frame when every node of the sampler returns to vcm alone: a steady 1 fC
every 22 us is 45 pA, which is 13 mV at ff_hot and 0.23 V at ss_cold. A
sampler leg that returns to vs or another driven node must not carry a net
charge between it and vcm.

At each sleep entry with the electrode at 1 uA, the keeper's input pair
moves its common source and kicks vcm by about 0.25 mV (keep_vcm_uv in
benches/keeper.sp), and back at the wake-up.
