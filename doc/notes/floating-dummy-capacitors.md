# Floating dummy capacitors passed LVS

The integrator matched in netgen while the 17 dummy MIM units of the
feedback array were not connected to avss. Every dummy has its plates
shorted on its bridges, and netgen drops shorted devices before it
compares, so a dummy set that floats as a whole is not seen. The extracted
netlist showed it as an unnamed net (net_54_8_n0_2_m3) with 654 fF to
avss, 25 fF to x35 and 19 fF to we.

The avss strap reached the dummy array on the middle of a top plate, where
met4 had been removed (doc/notes/mim-met4-extraction.md). It now lands on
the met4 pad of a dummy unit's left edge. After each change of the array,
build/extracted/integrator.spice must hold no net named net_.

The met3 guard round the 5 pF unit carries no device either, so a guard cut
off from avss would also pass LVS. It is held at avss by the met3 that joins
it to the dummies of row 1, and the same search for net_ covers it.
