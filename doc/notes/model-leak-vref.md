# Floating vref in the model's leak deck

## Failure

After the reference switch was cut to 0.84/0.35, `make model-params` failed
at tt: the model bench found no settled reading on range 5, because its
leak deck read -2.04 uA into we at all three output levels. The operating
point had failed gmin and source stepping and fallen back to ngspice's
transient operating point, with vref at 0.44 V.

## Cause

The leak deck holds we and out with sources and opens every switch. Open,
the small reference switch leaves vref only its own off current and the
femtosiemens of gmin, so the operating point could not settle the node;
the large T-switch before it had conducted enough to anchor it.

## Fix

The deck holds the reference switch closed (its phases from two sources),
so vref sits at vcm as after a release. The switch touches neither we nor
out. The leak then read -0.0032 pA at tt (a copy of the deck with 1 GOhm
from vref to vcm gave the same), and `make model-params` ran at every
corner.
