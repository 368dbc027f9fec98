# OTA gain near the window's edges

With the counter node held by a DC source, every microvolt that we moves
during a frame reaches out multiplied by 1 + C_e/C_f, 21 on the 5 pF ranges.
The OTA with L = 1 cascodes had a DC gain of 19000 at mid-window and 17000
near 0.5 V at ss, 0 C, 1.71 V, so over range 2's 0.33 V swing the input
error moved 17 uV and out carried 0.37 mV of it, nearly the whole 0.4 mV of
the absolute-error row.

Scratch runs of the OTA in unity feedback with a swept output level showed
that the PMOS cascodes limit the output resistance. Longer top mirrors did
not help. Both cascodes are now L = 4 with W scaled to keep their density
(PMOS 168/4, NMOS 56/4), and the bias block's replicas follow (24/4, 8/4).
The input error over the same swing is 7.6 uV at ss_cold and 10.3 uV at
ff_hot. The fold node carries about 4 pF more, and the loop bench's phase
margin at ss_cold went from 88 to 83.5 deg.
