# cruvet

cruvet is a SKY130 hard macro that integrates a bidirectional
working-electrode current from 100 pA to 1 uA on a switched-capacitor
integrator. It picks its own range, holds the result for the chip's ADC and
sleeps between readings. Its reset and range switches are low-leakage
T-switches, whose middle node is driven to vcm while they are open, so the
open device sees only the OTA's offset. The design targets under 5 pA of
equivalent input leakage at 70 C.

## 1 Block diagram

```
             vcm (potentiostat reference)         vth_hi  vth_lo
                  |                                   |      |
 electrode   +----+-----+    +------------------+   +-+------+-+
 I || 1G ||  |  fbcap   |    | sample_hold      |   | comp_hi  |--+ hi
 100p ---we--+ 5p | 35p +-+  |  bottom plate,   |   | comp_lo  |--+ lo
             | tswitch x2 | |  half dummies    +-->vheld      |  |
             +--[ ota ]---+-+------------------+--->(on out)  |  |
                 out                                          |  |
 iref --[ bias ]--(OTA biases)             [ refgen ] vcm vth_hi vth_lo
 clk rst_n en cds --[ cruvet_ctrl (SV) ]--[ drivers ]-- switch phases <-+
                range valid zero hold over settled --> chip
```

Every conversion is a frame: a reset release, N cycles of integration, a
bottom-plate sample, and a 12-cycle hold while the integrator is reset. The
next frame's tracking starts at N + 12 and its release at N + 17. With cds
high each reading is a signal frame and a two-cycle zero frame on the same
capacitor, and the current is I = C_f (V_zero - V_signal) / ((N - 2) T).
The controller settles on the longest range whose swing stays inside the
window of 0.4/1.8 to 1.4/1.8 of avdd.

The ranges are given in the following table.

| Range | N (cycles) | Feedback | Full scale |
|---|---|---|---|
| 0 | 5 | 40 pF | 4 uA |
| 1 | 5 | 5 pF | 500 nA |
| 2 | 40 | 5 pF | 62.5 nA |
| 3 | 320 | 5 pF | 7.81 nA |
| 4 | 2560 | 5 pF | 977 pA |
| 5 | 20480 | 5 pF | 122 pA |

## 2 Pins

The macro's pins are listed in the following table. Analog levels are for
avdd = 1.8 V and scale with avdd.

| Pin | Direction | Description |
|---|---|---|
| avdd, avss | supply | Analog supply, 1.71 to 1.89 V |
| dvdd, dvss | supply | Controller supply, 1.71 to 1.89 V |
| we | analog | Working electrode, held at vcm plus the OTA's offset |
| vheld | analog out | Held integrator voltage for the ADC's buffered 200 fF input |
| vcm | analog out | avdd/2 for the ADC's negative input and the potentiostat |
| iref | analog in | 1 uA bias current sourced by the chip |
| clk | in | 1 MHz clock |
| rst_n | in | Asynchronous reset, active low |
| en | in | 1 converts, 0 sleeps (analog power-down after 100 cycles in reset) |
| cds | in | 1 adds a zero frame after each signal frame |
| range[2:0] | out | Range of the held value |
| valid, zero | out | Held value is a completed frame, and is a zero frame |
| hold | out | vheld may be sampled by the ADC (N + 1 to N + 12) |
| over | out | Input beyond the 4 uA full scale of range 0 |
| settled | out | A longer range has failed, or range 5 has completed, since the wake-up |

A chip that sleeps between readings must keep en high until settled is
high, because upward tries happen only between completed readings.

## 3 Results

RESULTS_TABLE

## 4 Use

The project needs the machine's EDA tools (ngspice 45 with d_cosim and the
Icarus bridge, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`) and the
sign-off command `signoff`, which judges every bench against the locked
limits. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make step     # main job: step bench at tt, plot in build/step_tt.png
make test     # Python tests, controller testbench, signoff run of signoff/*.toml
```

Both install the Python package and its test and plot extras with pip, and
build the controller for d_cosim (`make rtl`). `bash .ci/run` installs the
system packages as well and runs `make test`. Other targets are `make gmid`
(gm/ID tables in build/gmid/), `make rtl-test` (the controller's Icarus
testbench), `make rtl-smoke` (the controller in ngspice with stand-in
comparators) and `make review` (the design-review runs, outside CI). One
bench at one corner runs with
`signoff sim signoff/cruvet.toml BENCH --corner tt --samples 0`.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One leaf subcircuit a file, and the parents integrator.sp and cruvet.sp |
| benches/ | ngspice decks, one per bench of signoff/cruvet.toml |
| rtl/ | Range controller and its d_cosim wrapper |
| cruvet/ | gm/ID tables, bench measurements and plots (Python) |
| signoff/ | Locked limits, configuration and the list of open items |
| tests/ | Python tests and the controller's testbench |
| doc/ | Design review table and notes on design failures |
