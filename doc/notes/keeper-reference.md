# Reference current for the sleep keeper

iref is cut in sleep, so the keeper carries its own few-nanoampere
reference. Three forms were tried.

A self-cascode reference (a 0.42/200 self-cascode pair with a weak-inversion
pair setting its middle node) gave 1.1 nA at ss_cold and 2.4 nA at ff_hot in
each of its three branches. It also has a zero-current state. Started from
that state it crawled for more than 1 ms, because its loop gain is close to
one in weak inversion and the pair's 1.4 pF gate node charged with
picoamperes. A start-up fed by three diodes in series drew 21 nA at ff_hot,
and with four diodes it took 3 ms to act at ss_cold. It was dropped.

A long PMOS with its gate at avss works in saturation with a large overdrive,
so its current varies only about 2.3 times over the corners and it has no
zero-current state. Switched by power-down, its channel charge (about 8 pF
spread along the stack) took milliseconds to build at each sleep entry, and
at +1 uA we rose up to 160 mV above avdd before the keeper took hold. The stack now
runs awake as well, and only the gate string is switched.

The stack cannot feed the gate string directly. Its drain must stay below
the PMOS threshold for saturation, and the top of the string sits between
1.0 and 1.5 V. It feeds an NMOS diode, and a mirror of that diode sinks the
string current at the bottom.

The stack was first drawn as 25 devices of L = 99 um, which the kit's binned
models accept. The sign-off model set bins L only up to 20 um and stopped
with "could not find a valid modelname", so the stack became 100 devices of
0.42/20. A plain ngspice run of the bench with the sign-off model files also
stopped at ss_cold on a negative Pclm in that bin, while `signoff sim` runs
it. Run the keeper's ss_cold cases through signoff.

Those 100 devices added 680 of the whole macro's 2169 circuit equations and
a third of every whole-macro run's time (doc/notes/run-time.md). The stack
is now 20 devices of 0.42/20, five times the current, and the diode is five
times as wide, so the sink and the gate string run at their old current. The
keeper bench (`signoff sim signoff/cruvet.toml keeper --samples 0`, schematic)
gives, for the 100-device and the 20-device stack:

| Figure | ss_cold, 100 | ss_cold, 20 | ff_hot, 100 | ff_hot, 20 |
|---|---|---|---|---|
| we from vdd/2 (mV) | 266.27 | 265.28 | 266.79 | 263.57 |
| drift over the last ms (mV) | 0.0872 | 0.1276 | 0.002 | 0.019 |
| asleep (nA) | 22.4 | 37.0 | 44.5 | 73.8 |
| awake (nA) | 3.9 | 19.3 | 7.1 | 35.2 |

The 30 nA more at ff_hot comes out of the power-down row's margin. The row
read 96.4 nA with the 100-device stack and reads 124.94 nA with the 20-device
one (CI runs, ff_hot, limit 250 nA).
