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

signoff starts a configuration's runs in the order of its rows, so the
three step_neg runs and the three sleep runs waited for the eight step runs.
`make test` now asks for twice as many runs as cores, so every long run is in
flight from the start and the CI run takes about the total CPU time divided
by the cores.

A single step run still takes over the plan's 10 CPU minutes.
