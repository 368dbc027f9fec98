# Two operating points of the macro with vcm_gen

## Failure met

A copy of the sleep bench at ss_cold, changed only in its electrode current
(0 A from t = 0 instead of +250 nA) and its first sleep's time, began with
vcm at 1.1 mV instead of 0.855 V. The operating point had landed on the
generator's unstarted state; from there vcm rose by about 25 mV/ms, as the
generator's power-on does at ss_cold (about 40 ms to within 1 mV, section
2.1 of the datasheet). The run was a debugging copy and was dropped.

## Cause

vcm_gen's start-up acts through a node that a MIM couples up with avdd as
the supply rises. An operating point has no rising supply, so the
unstarted state is also a DC solution, and which one ngspice finds depends
on the rest of the circuit.

## What stands

Every record of the CI run of 2092099 that saves vcm began from the
started state: 20 us into each of the step, step_neg, wake, sleep and model
block records, at every corner and mismatch sample, vcm lay within 1.6 mV
of avdd/2 (within 1.1 mV without mismatch). The supply_step, power_on and
pd records do not save vcm and were not checked. No bench checks this, and
a bench that lands on
the unstarted state would read vcm far from avdd/2 for milliseconds. A
check of vcm's level at the start of each macro bench, or an avdd ramp at
the start, is not built. Start-up from a slowly rising supply has not been
simulated beyond the vcm bench's power-on case.
