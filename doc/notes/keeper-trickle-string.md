# Sleep keeper biased from a diode string

The first keeper biased its follower gates from four diode-connected low-Vt
devices in series from avdd to avss (PMOS, NMOS, PMOS, NMOS, each 0.42/20,
bodies at their sources). Both halves of the string hold one PMOS and one
NMOS drop, so its midpoint sits at avdd/2 at every corner.

The string's current is set only by the supply across four subthreshold
drops. It was 0.35 nA at ss_cold, 3.3 nA at tt and 20 nA at ff_hot, 58 times
over the corners, and 140 times with the bodies at the rails (plain ngspice
with the kit's binned models). The followers' idle current follows it.

At zero electrode current the 100 pF electrode settles with a time constant
of C n VT / (2 Iq). A drift under 1 mV in the last millisecond of a 2 ms
sleep, from offsets of a few tens of millivolts, needs about 5 nA of idle
current at ss_cold. The string would then draw about 300 nA at ff_hot,
against the keeper's 60 nA share of the power-down row.

The string current now comes from a reference that varies about two times
over the corners (keeper-reference.md), and the midpoint is set by two
NMOS drops below avdd. mid lands within 130 mV of avdd/2 at every corner
instead of exactly on it.
