# Sleep keeper as a servo to vcm

In sleep the reset switch stays closed, so the keeper holds we by holding
out. It used to hold out open-loop, two NMOS drops below avdd, and left we
tens to hundreds of millivolts from its awake level. The keeper is now a
servo: an error amplifier compares out with vcm and drives a pair of
class-AB source followers on out.

## 1 Design

The error amplifier is a five-transistor stage with an NMOS input pair,
cascoded so that both input drains sit at one voltage, and a PMOS mirror.
Its output vgn carries 3 pF and is the loop's dominant pole. vgn drives the
low-Vt NMOS follower from avdd directly and the low-Vt PMOS follower to
avss through a battery: a replica of each follower at a quarter of its
density, in series with a sink current. The two gate-source drops of the
followers then add up to those of the replicas, so the followers idle at
four times the battery current (8.6 nA at tt, 2.8 at ss_cold, 21.9 at
ff_hot), and either of them takes a microampere once out has moved by about
0.15 V, before the loop has acted. 1 pF across the battery carries vgn's
swing to vgp within a cycle of the loop.

The output pole is the followers' transconductance on about 125 pF (the
electrode behind the 3 kOhm switch and 20 pF inside the integrator). It
moves from a few hundred hertz at 0 A to about 20 kHz at 1 uA. A small
copy of each follower is added to the error amplifier's tail, so the
amplifier's bandwidth follows the output pole. At 1 uA the sourcing copy
carries 12.4, 2.5 and 21.5 nA and the sinking copy 36, 22 and 52 nA (tt,
ss_cold, ff_hot); the sourcing copy's drain sits close to its source at
ss_cold. A sink of a
sixth of the reference takes the idle followers' share off that sum, so the
loop at 0 A keeps its margin. A low-Vt PMOS of 0.8 to 4 MOhm in series
with the 3 pF adds a zero above 10 kHz, which keeps the sinking follower
damped at 1 uA.

Awake, out belongs to the OTA. The followers then drive only their own node
(drive), and the loop senses that node, so drive sits at the sleep level of
out with the electrode at 0 A. At the sleep entry, switches join drive to
out and move the loop's sense input from drive to out. out is at vref
before the entry, so at 0 A the loop starts where it will settle, and with
current the followers take it over before the loop has moved. vs joins out
in sleep, as before: vcm would take the 8 pF's charge at every entry and the
switches' junction leakage through a node that recovers over milliseconds.

The reference is a stack of ten low-Vt PMOS of 0.42/20 with the gate at
avdd/2, from a divider inside the keeper. Low-Vt at avdd/2 is in strong
inversion at every corner, so the current varies 5.8 times from ss_cold to
ff_hot, where the standard PMOS at the same gate voltage varies 18 times.
The reference, the error amplifier, the battery and the followers run awake
as well, so the keeper draws its idle current in both modes.

## 2 Where the error goes

we differs from vcm by four terms:

- the electrode current across the closed reset switch, which is outside
  the loop: 3 mV at 1 uA through 3 kOhm in the bench, and about 1.5 mV
  through S1 and S2 of the reset switch in series (doc/crossings.md);
- the error amplifier's systematic offset, 0.07 to 0.22 mV at 0 A;
- the finite loop gain: 1 uA takes 0.19 V more on vgn sourcing and 0.31 V
  less sinking at ss_cold, which leaves 0.3 to 0.45 mV at 1 uA;
- the error amplifier's mismatch: five samples at tt gave 1.4 to 2.1 mV at
  0 A and a worst |we - vcm| of 5.2 mV at 1 uA.

The drop across the switch from drive to out is inside the loop, because the
loop senses out past it.

## 3 Figures

The figures below come from benches/keeper.sp, run by `signoff sim` with
bias, refgen, vcm_gen and keeper listed as cells (schematic, one run per
corner). Electrode current is positive into we; supply currents are the
keeper's alone, stationary over the last half millisecond, less the
electrode current that avdd carries.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Worst we - vcm at +-1 uA (mV) | 3.34 | 3.45 | 3.25 |
| Worst we - vcm at +-250 nA (mV) | 1.04 | 1.14 | 0.93 |
| we - vcm at 0 A (mV) | 0.16 | 0.22 | 0.07 |
| Move of we over the last 1 ms (mV) | 0.010 | 0.104 | 0.043 |
| Entry excursion of we (mV) | 171 | 225 | 128 |
| we beyond a rail (mV) | 0 | 0 | 0 |
| Idle current at 0 A (nA) | 21.4 | 7.1 | 52.0 |
| Current at -250 / +250 nA (nA) | 21.2 / 20.5 | 8.0 / 8.9 | 41.9 / 41.6 |
| Current at -1 / +1 uA (nA) | 36.2 / 46.2 | 8.9 / 24.4 | 71.1 / 78.4 |
| Current awake (nA) | 21.4 | 7.1 | 52.0 |
| Capacitance on out, awake (fF) | 6.50 | 6.94 | 6.02 |
| Overshoot on a 1 mV step of vcm (%) | 0.04 | 0 | 5.3 |
| Phase margin from the overshoot (deg) | 74 | 75 | 64 |
| vcm moved by the entry at 1 uA (uV) | 269 | 236 | 255 |

The old keeper put 5.5 to 6.7 fF on out awake, 0.5 to 0.65 fF less than the
new one, at out = 0.4, 0.9 and 1.4 V (AC at 1 MHz on both cells side by
side, not kept as a bench). An AC run of a copy of the cell with its sense
switches removed and the loop broken at the error amplifier's input through
1 GH (not kept) gave phase margins of 73 to 77 deg at 0 A, 73 to 88 deg at
-1 uA and 71 to 105 deg at +1 uA over the three corners. The worst, 55 deg,
is at +250 nA on ff_hot.

## 4 Failures met on the way

With the reference on a standard PMOS gated from vcm, the keeper's currents
at ss_cold were an eighteenth of those at ff_hot, and we at +-250 nA still
moved 1 to 2 mV in the last millisecond at ss_cold. The low-Vt stack gives
three times as much current at ss_cold for the same power at ff_hot. Its
gate was on vcm at first, where its channel coupled avdd into vcm
(doc/notes/vcm-generator.md), so it now has its own divider.

A sink driven from the adaptive-tail node, meant to speed up the battery
under load, closed a positive loop through the PMOS follower: more sinking
current lowered vgp, which raised the sinking current. The copies at
+250 nA and +1 uA oscillated, and the sink was removed.

Without the zero, the sinking follower at 1 uA on ff_hot overshot a 1 mV
step by 30 %. Its transconductance is lower than the NMOS follower's, so
its output pole sat at the loop's crossing. Halving its tail copy instead
damped it but let we at +250 nA on ss_cold move 2 mV in the last
millisecond.

In the first run of the bench vs floated before the entry, and its 8 pF
shared about 0.8 pC with out when the tie closed: we jumped 6.5 mV at 0 A
and took over a millisecond to return. The bench now holds vs through the
0.9 MOhm tap of its string until the entry, as refgen does.
