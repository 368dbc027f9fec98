# Reference switch ahead of the reset switch

The reference T-switch must open at least 2 ns before the reset switch, so
that vref is frozen before the reset switch's charge reaches we. The first
drivers took the reference phases from the old reset chain and delayed the
reset's opening by two L = 2 stages into a NAND. The second stage drove only
a small NAND input and ran fast, and the vref bench gave a lead of 2.12 ns
at tt, which would fall under 2 ns at ff_hot.

The reset phases now come from nor(rst, rst_d3), with three L = 2 stages in
rst_d3. The reset switch still closes with the reference switch at N + 1,
because rst itself closes the NOR. The vref bench (schematic) gives a lead
of 3.72 ns at ff_hot, 4.28 ns at tt and 5.23 ns at ss_cold, and the reset
opens 5.0 to 6.8 ns after rst falls.
