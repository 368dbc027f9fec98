# Leakage read from gmin instead of junctions

The first leak run read 1.8 pA at tt, the same in every mismatch sample.
ngspice puts gmin (1e-12 S by default) across every junction, so each
reverse-biased junction on we at 0.9 V showed 0.9 pA that the kit's diode
model does not have. The two junctions of the range switch's shorting device
S4 gave the whole figure.

The leak deck sets gmin to 1e-15 S. A second integrator in the same deck,
with a known 1 pA into its we, reads back 1 pA less its own leak: 0.608 pA
beside a leak of 0.392 pA at ff_hot on the extracted core (`signoff run
signoff/integrator.toml`, figures cal_pa and leak_pa), so the measurement
resolves the limit. The junction currents into we at ff_hot are
then 0.1 fA for each S1 drain and 28 fA for each S4 junction (schematic).
