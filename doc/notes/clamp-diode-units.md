# Units of the we clamp's area

The kit's sky130_fd_pr__diode_pw2nd_05v5 is called as a subcircuit with area
and perim. The standard cells write them scaled by 1e12 and 1e6, and a first
clamp written that way (area=0.0725e12) read 9 mA of reverse current at
0.9 V at ff_hot. The model's cj and js are per um2 and jsw per um, and
Magic writes the drawn diode in the same units (area=0.0725 perim=1.08 for
0.29 x 0.25 um), which is what the schematic now holds.

The clamp bench then gives, at 0.9 V reverse, 99.9 fA at ff_hot (0.9 fA of
it from the bench's gmin), 1.5 fA at tt and 0.9 fA at ss_cold, and at 1 uA
forward 617 mV at ff_hot, 712 mV at tt and 765 mV at ss_cold
(`signoff sim benches/reference.toml clamp`).
