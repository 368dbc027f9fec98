# Integrator loop with the input open

With the electrode attached, we carries 100 pF and the loop's feedback factor
on 5 pF is 5/105, so the loop crosses unity near 0.4 MHz. With the input
open, we carries only its wiring, the feedback factor is close to 1 in reset
and in integration, and the loop crossed unity near 14 MHz. The L = 4 OTA
cascodes (doc/notes/ota-cascode-gain.md) put about 4 pF on each fold node,
and the leak bench (input open) showed no phase margin at all: a copy of the
loop bench with the electrode's capacitance set to 1 fF gave -23 to -34 deg.
The leak run crawled past 40 minutes as the loop oscillated. The L = 1
cascodes of the first OTA had 55 deg at ff_hot in the same case, under the
60 deg of the loop row.

Four dummy units of the feedback array now carry 20 pF from we to avss (top
plates on we, bottom plates with the dummies on avss). The open-input
feedback factor falls to about 0.2, and the extracted core gives 62 to 64
deg at every corner (row loop_open_pm, the loop bench at cel = 1 fF). With
the electrode attached, out now carries we's moves multiplied by
1 + (C_e + 20 pF)/C_f, 25 on 5 pF instead of 21.
