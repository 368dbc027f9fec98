# Absolute error of V_zero - V_signal

The project rows step_abs_error and step_neg_abs_error hold the worst error of
V_zero - V_signal against I (N - 2) T / C_f to 0.4 mV at every corner. Three
attempts were made and recorded, each on the step bench at one corner with
`signoff sim`:

| Attempt | Change | Worst figure |
|---|---|---|
| 1 | S3 of both T-switches to vs, vcm from a follower (8 pF, 1 uA) | 0.5064 mV at ss_cold, schematic |
| 2 | OTA cascodes L = 4 (doc/notes/ota-cascode-gain.md) | 0.3852 mV at ss_cold, schematic |
| 3 | vtap and vs on strings of their own (doc/notes/vcm-kick.md) | 0.1423 mV at ss_cold, schematic |

The drawn core then needed 20 pF from we to avss for stability with the input
open (doc/notes/open-input-stability.md). With the electrode attached, we
carries 120 pF, so every move of we reaches out multiplied by 25 instead of
21, and the release transient that the two-cycle zero frame still carries at
k = 2 grows with it. On the extracted core the CI run gave 0.365 mV at
ss_cold but 0.487 mV at tt and 0.683 mV at ff_hot (1.093 mV on the negative
step at ff_hot), with range 1 at 250 nA
reading -0.31 % (tt) and -0.39 % (ff_hot) and range 2 at 45.54 nA -0.13 %
and -0.17 %. The step's reading rows (at most 3 %) keep a wide margin.

The remaining terms are the zero frame's settling with 120 pF on we and the
OTA's finite gain. A smaller open-input capacitor with a compensated OTA, or
a longer zero frame, are the candidates. The two rows stay in
signoff/pending with these figures until one is built.

The readings of one record point elsewhere. On the step at tt with the
extracted core (`signoff sim signoff/cruvet.toml step --corner tt
--samples 0`), every counted reading on range 1 at 250 nA is 0.44 to
0.49 mV short, and every one on range 2 at 45.54 nA 0.46 mV short, while
range 1 at 45.54 nA is within 0.02 mV. The error follows neither the
integration time nor the swing. It appears when the signal sample lies
low in the window (0.54 to 0.66 V) and the zero sample near vcm (0.81 to
0.89 V), and vanishes when both lie near vcm (0.86 and 0.89 V). A term that
depends on the held level, such as the sample-and-hold's pedestal or the
OTA's gain low in its output range, fits this better than the zero frame's
settling. A fourth attempt would start by separating those two.

The model bench's block runs at tt separate part of it. The fit over the
5 pF frames of the analog part on fixed phases puts C_eff 0.14 % above the
corner's C_f (5.007 pF against 5.000 pF), which takes 0.48 mV from the
346 mV that range 2 swings at 45.54 nA and 0.04 mV from range 1's 27 mV.
The sample-and-hold's pedestal, fitted at five levels, differs by only
0.07 mV between a signal sample at 0.6 V and a zero sample at 0.86 V. The
error on range 2 is therefore a gain error of the integrator, and on range
1 at 250 nA about half of it is, the rest being the OTA's settling after
the release, which the 5-cycle frames still carry. These figures are from
`make model-params`, not a fourth attempt.

## After the held reference

The held reference first made the step worse: the reference switch's
channel charge moved vref at each release, and the step at tt read 2.49 %
(1.13 mV) until the switch was cut to near minimum size with a dummy
(doc/notes/reference-switch-charge.md). With that switch the step at tt
reads 0.3037 % and error_abs_mv 0.4555 mV (`signoff sim
signoff/cruvet.toml step --corner tt --samples 0`, extracted core), near
the landed 0.4874 mV. Neither is a new attempt on these rows.

The OTA bench at tt (`signoff sim benches/crossings.toml ota_dc --corner tt
--schematic`) puts the OTA's DC gain at 93.7 dB at mid-window, 85.4 dB at
the low test level and 80.0 dB at the high one. With about 125 pF on we and
5 pF of feedback, out carries 26 times the input error, so a gain of 20000
(86 dB) over the swing gives the 0.13 to 0.14 % by which the model's C_eff
exceeds C_f at tt (5.0066 pF before C_ref grew to 30 pF, 5.0069 pF after,
`make model-params`). The we-to-out wiring of the
drawn core is 0.76 fF (0.015 %, Magic's extraction), so the feedback
capacitance itself is not the term. A fourth attempt would raise the OTA's
gain low in the window by about 10 dB, for example with boosted cascodes,
and keep the loop's phase margin with the input open.

In the CI run of revision 2092099 (held reference with C_ref of 30 pF,
extracted core) step_abs_error reads 0.348, 0.4755 and 0.684 mV and
step_neg_abs_error 0.4039, 0.7247 and 1.1362 mV at ss_cold, tt and ff_hot.
Both rows stay in signoff/pending with these figures.
