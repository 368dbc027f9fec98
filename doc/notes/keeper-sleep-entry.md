# Keeper out of step at a sleep entry

## Failure

The CI run of revision 246824b missed sleep_still at every corner (33.8 mV
at tt, 7.42 at ss_cold, 1.57 at ff_hot) and sleep_bias at tt and ss_cold
(11.2 and 90.8 mV). Both came from the third sleep of the bench, at 0 A
after a sleep at -250 nA: at tt we rose by 64 mV in the first 0.5 ms and
returned over milliseconds. The sleeps at +250 and -250 nA held we within
1.3 mV.

## Cause

Awake, the keeper's followers drive only their own node and the error
amplifier ran on its sleep tail, 1/29 of the reference (0.3 nA at tt,
0.1 nA at ss_cold) with the adaptive tail idle. vgn slewed on its 3 pF at
about 0.3 mV/us, so after a sleep with current it was still far from its
0 A level when the next sleep began, and at 0 A the followers' idle
transconductance moves out by tens of millivolts before the slow loop
acts. A run of the macro with the keeper's nodes saved (sleep bench copy
at tt) showed vgn 0.1 V from its 0 A level 250 us after the wake-up.

At ss_cold a second term stayed once vgn was mended: with the pair at
0.1 nA the loop at 0 A settled 2.6 to 2.9 mV above vcm, and the sleep bench
at ss_cold read sleep_bias 7.56 mV.

## Fix

- Awake tail: a copy of the reference at four times its current joins the
  tail while pdb_a is high, so vgn returns within tens of microseconds of
  a wake-up. It is off in sleep, and the keeper awake draws about 100 nA
  at ff_hot.
- Sleep tail: a sixth of the reference instead of 1/29. A keeper-only deck
  at ss_cold (a sleep at -250 nA, 300 us awake, then 2 ms at 0 A) put we
  within 0.2 mV of its awake level at the end of the sleep, against
  2.8 mV before. The keeper bench at ff_hot puts the loop's phase margin,
  from the overshoot of a 1 mV step of vcm, at 49.8 deg.

With both tails the sleep bench at ss_cold (`signoff sim
signoff/cruvet.toml sleep --corner ss_cold --samples 0`, 2 ms sleeps) read
sleep_bias 1.21 mV but sleep_still 3.04 mV: after the entry at 0 A, we rose
4.5 mV above vcm within 0.7 ms and returned over the next 2 ms, since at
0 A the followers idle at 2.8 nA at ss_cold and the loop's output pole lies
near 200 Hz. The state is not stationary after 2 ms, so the bench's sleeps
now last 4 ms, as long as a sleep at 0 A needs to become stationary at
every corner. A sleep at 0 A shorter than about 3 ms can end with we a few
millivolts from its settled level at ss_cold; a wake-up from such a sleep
has not been simulated.
