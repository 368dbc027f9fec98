# Range 0 read 13 % high at 3 uA at ss, 0 C

The model bench first characterised range 0 at +-2 uA only. Its channel run
at ss_cold read +2.7 % at +2 uA and -0.66 % at -2 uA, so range 0 was run at
more currents on fixed phases (analog part with the extracted core,
`signoff sim` at ss_cold). The reading error of range 0 grew with positive
current: +0.4 % at 1 uA, +1.2 % at 1.5 uA and +13.5 % at 3 uA, against
-0.9 % at -3 uA. At tt it was +2.1 % at 3 uA.

On range 0 the range T-switch joins the 35 pF's plate x35 to out, so S1 of
that switch carries out's whole swing. S1 is a low-Vt PMOS with its body at
m. With positive current out falls towards 0.5 V at the sample, and at ss,
0 C the PMOS has too little gate drive there. The 35 pF then lagged out and
the integrator ran on little more than the 5 pF. The switch's R_on had been
checked only with both ends at vcm (benches/tswitch_ron.sp), where the PMOS
conducts well.

S1 now has an NMOS leg (low-Vt, W 3, L 0.15) from a to m, driven by on, in
the NMOS switch row of the drawn integrator. While the switch is open both
of its ends sit within the OTA's offset of we, so it adds no channel
leakage, but its n+ junction on a sees we's 0.9 V to avss. The leak row at
ff_hot rose from 0.057 pA to 0.29 pA on the extracted core (limit 5 pA).
With W 6 the schematic read 0.61 pA. With the leg, range 0 reads within
0.96 % at ss_cold over +-0.5, +-2 and +-3.5 uA on the extracted core, and
the model bench prints that worst figure as range0_gain_error_pct, held to
3 % by the project row range0_reading at every corner.
