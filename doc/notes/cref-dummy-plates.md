# C_ref units cut the dummies off avss

C_ref takes three dummy places of the feedback array in the lower left
corner: (0, 0), (0, 1) and (1, 1). Their top plates are joined in met4 and
their bottom plates stay on the grounded met3 bridges. The first layout
failed LVS with an unnamed net of bottom plates: the dummies had reached
avss only through the via3 on the bridge between (0, 0) and (1, 0), whose
met4 carries the avss exit, and that bridge went with (0, 0).

The avss exit now also drops to a met3 patch on the bottom plate of (1, 0)
by two via3 outside the capm. LVS matches and the extracted netlist holds
no net named net_.

C_ref has since grown to six units (doc/notes/supply-step-vref.md): the
lower right corner's (0, 3), (0, 4) and (1, 4) join the first three by a
met4 strap below the array. The dummies that remain each keep a dummy
neighbour or the avss exit, and LVS matches.
