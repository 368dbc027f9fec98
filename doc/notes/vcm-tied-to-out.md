# vcm pulled to out in sleep

## Failure

The first macro run with vcm_gen kept the landed sleep wiring, in which vcm
and vs were tied to out in sleep and the keeper held out open-loop, about
two NMOS drops below avdd. pd now resets to 1, so the operating point is a
sleep: it put out, and with it vcm, at about 1.34 V. vcm_gen's time constant
is milliseconds, so after power-on the pin, and the OTA's reference sampled
from it, stayed far from avdd/2 for far longer than any bench.

## Cause

Tying vcm to out made sense while vcm came from a stiff follower that was
powered down in sleep. vcm is now the one level of the pin in every mode,
from a generator of a few GOhm: anything joined to it sets its level.

## Fix

vcm is joined to nothing in sleep; only gates and C_ref's sampling switch
touch it. The keeper is a servo that compares out with vcm and holds out,
and through the closed reset switch we, at vcm (doc/notes/keeper-servo.md).
vs still joins out in sleep. The sleep bench's row sleep_bias measures we
and the vcm pin in a stationary sleep against their awake level.

## Bench trap met on the way

vcm_gen's output resistance is 0.3 to 5 GOhm, so ngspice's default gmin of
1e-12 S across each junction on vcm (0.9 pA at 0.9 V) moves it by 0.3 to
5 mV a junction, and the
set of junctions on vcm differs awake and asleep. The sleep, keeper and vcm
benches set gmin to 1e-15 S.
