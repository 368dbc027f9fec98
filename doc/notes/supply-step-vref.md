# Supply step through the held reference

## Failure

The CI run of revision 246824b put the supply_step row at 0.3329 mV at tt,
0.2582 mV at ss_cold and 0.4333 mV at ff_hot (limit 0.4 mV), with ranges 1
and 2 moving by nearly the same amount: the move was a step of the input,
not a change of the integrated current.

## Cause

vref is held on C_ref, but about 20 fF couple it to nodes that follow avdd:
the gate-drain overlap of the inp devices, whose drains are fold_l and the
PMOS diode node dio_r, and the wiring beside them (3.9 fF to dio_r and
2.0 fF to fold_l in Magic's extraction). A 10 mV step of avdd in mid-frame
then moves vref by about 10 mV x 20 fF / 15 pF = 13 uV, and out follows it
x(C_f + C_we)/C_f, about x26 on the 5 pF ranges: 0.35 mV. The same coupling
into we reaches out only x1, so it does not cancel.

## Fix

C_ref is six units (30 pF) instead of three, in both lower corners of the
feedback array, the right-hand group joined to the left by a met4 strap
below the array. A copy of the extracted netlist with three more units put
the row at 0.1964 mV at ff_hot (`signoff sim` of the supply_step bench at
ff_hot, extracted core plus three MIM units on vref), against 0.4333 mV.
kT/C of the reference sample falls from 17 to 12 uV rms, and the tracking
time constant doubles to about 0.4 us at ss_cold against five 1 us reset
cycles.
