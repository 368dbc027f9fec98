# Loop bench with the reference switch open

The loop bench measures the integrating states with the reference switch
open. With S1's gate at avdd, vref's only DC path was the 1e-12 S that
ngspice puts across S1's drain junction, and the operating point of those
states failed under signoff's settings: gmin and source stepping gave up,
out sat at avss and the loop gain never crossed unity, so pm_int40 and
pm_int5 had no value (ff_hot first, then tt). A nodeset on vref cured
ff_hot and not tt. With S1's gate 0.15 to 0.3 V above vcm, ss_cold either
failed the same way or found an operating point whose margins moved by
1.4 deg.

The bench now holds S1's gate 0.1 V above vcm in the integrating states. Its
off current anchors vref at DC (vref within 1 uV of vcm at every corner),
and vref still follows vcm by at most -37 dB at the unity-gain frequency
(ff_hot, electrode attached; about -65 dB at tt and ss_cold). At tt the
margins then equal those with the switch closed to within 0.01 deg. Figures from
`signoff sim signoff/cruvet.toml loop` on the extracted integrator.
