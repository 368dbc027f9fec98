* ============================================================================
* feedback.inc  Copies of fbcap that give the corner's C_f
* ============================================================================
* Both copies ramp 0.6 V in 1200 us; the post scripts read i(vc5_we) and
* i(vc40_we) between 100 and 1100 us, so the run must reach 1100 us.

Vc5_we   c5_we  0 {vdd / 2}
Vc5_out  c5_out 0 PWL(0 {vdd / 2} 1200u {vdd / 2 - 0.6})
xc5      c5_we c5_out c5_we 0 fbcap
Vc40_we  c40_we 0 {vdd / 2}
Vc40_out c40_out 0 PWL(0 {vdd / 2} 1200u {vdd / 2 - 0.6})
xc40     c40_we c40_out c40_out 0 fbcap
