# Analog part powered during rst_n

The first controller reset pd to 0. While rst_n was low the analog part was
therefore awake, drawing its active current with the integrator held in
reset, and with en low it powered down only at the first clock edge after
the release. A chip that holds the macro in reset through its own power-on,
or while the channel is unused, paid the active current for that whole time,
and without a clock the macro never powered down at all.

pd now resets to 1, so rst_n low powers the analog part down at once and
needs no clock. The controller leaves reset in its sleep state with the
powered wait already spent, and the release takes the ordinary wake-up
path. pd at the release is given in the following table.

| Case | First controller | Now |
|---|---|---|
| rst_n low, en high or low | 0 | 1 |
| First edge after the release, en high | stays 0 | falls to 0 |
| First edge after the release, en low | rises to 1 | stays 1 |
| First edge that sees en high after that | stays 0 | falls to 0 |

The edge that clears pd starts the 12-cycle reset, and the first frame runs
on range 0, on the same edges as before. The bias and references now start
from power-down at that edge, as at every wake-up, so the first reading
after rst_n depends on the start-up that the wake row measures.

In a whole-macro record the dac_bridge drives pd from 0 at time 0, so pd
now rises at the start of every record and falls at the first edge after
the release. A post script that takes each rise of pd as a sleep must skip
that interval.

The directed testbench (`make rtl-cases`) checks pd in every half cycle
with rst_n low, with en high and with en low, the edge that clears it after
the release, the 12-cycle reset and the first frame on range 0. The logic
bench's reference controller resets pd to 1 and judges pd at the end of
every rst_n pulse. Both report 0 failures, and the reset test reports no
unknown output in the RTL or the gate-level netlist (`make logic-figures`).
No whole-macro bench was rerun for this change.
