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

## Every block drawn

With every block extracted, the noise bench stopped on its printed check
that the bias block's first poly resistor shows thermal noise, because it
named that resistor by its schematic instance (xbias.xr_p1) and Magic's
netlist numbers its devices. The check printed a figure and judged
nothing, so it was removed. Every resistor of the reference path still
adds its noise to the rows noise_ref and noise_40us, and the kit's
res_high_po noise was first checked with it on the schematic.
