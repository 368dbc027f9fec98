# Controller in the stock flow

The range controller is taken through the kit's stock flow on sky130hd by
flow/run.py, which also times the routed block at each corner in an
OpenROAD session of its own. Three points of that flow were not what the
flow's defaults suggest.

## Slow corner

The kit's cells are slower cold than hot at 1.60 V. At the smallest load and
input slew, dfrtp_1 takes 0.594 ns from clock to Q in ss_n40C_1v60 and
0.572 ns in ss_100C_1v60, and nand2_1 0.049 ns against 0.038 ns. The slow
corner therefore reads ss_n40C_1v60, which bounds the macro's 1.71 V at 0 C,
and the fast corner ff_n40C_1v95.

## Release of rst_n

check_setup reports rst_n as an input without an input delay, so rst_n has
the chip inputs' budget of a quarter period. Its release is then bounded by
set_max_delay -ignore_clock_latency. The first bound, a quarter period,
failed by 2.07 ns at the slow corner (flow/timing.tcl on the routed block),
because OpenSTA starts that path at the clock edge and adds the input delay
and the reference pin's clock arrival. The data arrived at 252.36 ns against
a requirement of 250.29 ns. The bound is now half a period, which holds the
chip's quarter and a quarter for the spread of the release inside the
block.

## KLayout DRC

The flow's DRC deck for sky130hd asks for four threads. flow/run.py gives the
flow's own drc target a run-time copy of the deck with one thread, in the run
folder, and fails if the deck's thread line is not found.

## Result

The figures are given in the following table, from `signoff sim
signoff/cruvet.toml flow` on the revision that added the flow (2.5 minutes
of wall time, two threads).

| Figure | Value |
|---|---|
| Routing DRC, antenna, KLayout DRC and electrical violations | 0, 0, 0, 0 |
| Setup slack, slow and fast | 187.47 ns, 196.40 ns |
| Hold slack, slow and fast | 0.7765 ns, 0.2025 ns |
| Standard cells (tap cells included, fill excluded) | 549 |
| Core area | 8720.86 um2 |
