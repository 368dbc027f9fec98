# Run time of the whole-macro benches

The step runs took 13 to 16 CPU minutes each with the drawn core extracted,
and the CI run took 37 minutes on 8 cores. The plan allows 10 minutes for the
longest run and aims at 30 for the whole.

## Where the time goes

A 200 us cut of the step bench was run at tt with ngspice's rusage, four
runs side by side (`signoff sim` of copies of benches/step.sp, extracted
core). Device evaluation took two thirds of each run, and the matrix solve
under a tenth.

| Variant | Equations | Time points | Seconds |
|---|---|---|---|
| As landed | 2169 | 37897 | 106.0 |
| Without the 20 ns step limit | 2169 | 32694 | 95.3 |
| Without the keeper | 1489 | 37910 | 70.7 |
| reltol = 1e-3 | 2169 | 25150 | 74.0 |

The keeper's 100-device reference stack carried 680 of the 2169 equations
and a third of the time. A 150 us run that wrote every time point showed the
rest. A quiet cycle takes about 82 points, 50 of them from the 20 ns limit.
A cycle with a comparator strobe takes about 360, because each clock edge
during integration starts a burst of about 145 points within 30 ns (the
StrongARM's regeneration and precharge, at steps down to 4 ps). The strobes
come every cycle of integration, so range 2's 40-cycle frames cost most.

## What was changed

The reference stack is now 20 devices of 0.42/20 (doc/notes/keeper-reference.md).
A step run at tt then took 11.3 CPU minutes (`signoff sim signoff/cruvet.toml
step --corner tt --samples 0`, alone on the machine), with the same figures
as before: 0.325 % and 0.4874 mV.

The tolerance and the step limit stay. reltol = 1e-4 keeps the comparator's
decisions independent of the time step (doc/notes/comparator-timestep.md),
and the 20 ns limit keeps the readings independent of the time points.
Ending the step bench at 1060 us instead of 1200 us was tried on the tt
record and dropped, because the worst reading (0.4874 mV) lies in the part
that it cuts.

Asking signoff for twice as many runs as cores was tried next, so that the
step_neg and sleep runs, which signoff starts after the eight step runs,
would not wait. The CI run took 31 minutes and failed: the machine gave
about six cores' worth of throughput under that load, each step run took
27 minutes of wall time, and the three sleep runs hit their 20-minute
time-out. The configurations run with one simulation a core again.

Magic's netlist of the integrator holds 127 transistors, one for each drawn
finger and 24 row-end dummies with all four terminals on one net, where the
schematic has 26 instances. cruvet/simnet.py merges fingers with the same
model, size, gate, bulk and pair of source and drain nets into one instance
with m and mult set to their count, and drops the shorted dummies. m
multiplies the instance, and the kit's mismatch term falls with
sqrt(mult), so the merged instance matches the fingers in value and in
spread. signoff/cruvet.toml gives that netlist as the integrator's
`extracted` netlist, which signoff matches against the schematic and checks
for Magic's capacitance. signoff/integrator.toml keeps Magic's netlist as it
is. The step run at tt then took 8.4 CPU minutes, with the same figures
(0.325 %, 0.4874 mV, vcm_uv 0.2591 against 0.2596).

The CI runs with both changes (`bash .ci/run` on a clean clone) took 17.9
minutes and, on the final revision, 16.3 minutes. Each step and step_neg run
took 6.6 to 7.9 minutes of wall time with eight runs side by side. The step rows' corner figures came out as
before. The mismatch samples differ, because one draw now stands for each
merged group of fingers: the step read 0.2781 to 0.324 % over them (0.2826
to 0.3552 % before) and the leakage 0.0605 to 0.0801 pA (0.0552 to
0.0671 pA before).

## With the held reference

The CI run of revision 246824b took 37.5 minutes on 8 cores. The planted
fault reference_closed reran supply_step at
three corners (about 410 s each) with two of the eight slots that the
faults share. The spec check alone took 1385 s, with supply_step (1239 CPU
seconds over three corners), the sleep bench's third sleep and power_on new
in it. Three changes brought the run of 2092099 to 26.1 minutes,
none of them a change of a row or its limit:

- supply_step ends at 185 us, after the range 2 reading that holds the
  last step, instead of 320 us. A copy of the tt record cut at 185 us gave
  the same figures (0.0496, 0.3329 and 0.3274 mV on ranges 0, 1 and 2).
- reference_closed is caught by the drawn integrator's row vref_hold
  (about 40 s a corner) in signoff/integrator.toml, which runs beside the
  macro's configuration, instead of by supply_step.
- With two faults left in signoff/cruvet.toml, the window fault's three
  model runs share the slots in one round: the fault check took 214 s
  instead of 826 s.

## With every block drawn

The CI run of revision e7b9804, with every block extracted, took 42.7
minutes on 8 cores. Each of the eight step runs took 16 to 17 minutes of
wall time side by side (9.2 in the run of 2092099), and each step_neg and
sleep run about 12.5 to 17 (8 before), so the spec check of
signoff/cruvet.toml took 2469 s. The blocks' own configurations add about
40 CPU minutes, most of it the comparators' five mismatch samples and the
integrator's runs, and they run at a lower priority beside the macro. In
the run of e7b9804, with that priority, the step runs still took 16 to 17
minutes each, as in the run before it without, so the priority did not
shorten the critical path.

Single runs at tt, alone or with one other run on the machine, show a
smaller step: the supply bench took 121 s with the drivers alone
extracted, 160 s with every block extracted, 137 s with refgen on its
schematic and 130 s with refgen and bias on their schematics (`signoff
sim` of copies of signoff/cruvet.toml). Joining refgen's 57 resistor
segments into 8 (cruvet/simnet.py) left the 160 s as it was, so the cost
lies in refgen's extracted netlist beyond the segments, and it was not
found. The rest of the slowdown appears only with eight runs side by side
and was not analysed. Against the first run with every block extracted
(43.6 minutes, which failed on the noise bench's schematic name), moving
refgen_tap_high to refgen's own row took the macro's fault check from
354 s to 23 s, and the comparators' ramps were cut from 320 strobes to
120, but the whole run only fell to 42.7 minutes, because the macro's own
runs are the critical path. At the lower priority the comparators' runs
took longer in wall time (2084 and 2254 s summed over their eight runs,
against 1273 and 1322 s before), so their CPU time was not compared. The run time stays
open in signoff/pending.
