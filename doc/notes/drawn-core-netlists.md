# Netlists once the core is drawn

LVS of the integrator first stopped on the estimated wire loads at the end
of cells/integrator.sp (Cw_we, Cw_out, Cw_x35), which are ideal capacitors.
They were removed, since the extracted netlist now carries the wiring.

The benches then lost two subcircuits. The leak and step benches read the
feedback capacitance from their own copies of fbcap, and ngspice stopped on
'unknown subckt fbcap' because fbcap is no longer a listed cell once the
drawn integrator replaces its leaves. The hold bench, run from
signoff/sample_hold.toml, drives the switches through the drivers, and
listing drivers as a cell there held the row to the schematic because
drivers has no layout. Both now come in through [spice] include in the
configurations. A schematic run of the integrator then defines fbcap twice,
and ngspice ignores the second, identical definition with a warning.
