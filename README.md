# cruvet

cruvet is a SKY130 hard macro that integrates a bidirectional
working-electrode current from 100 pA to 1 uA on a switched-capacitor
integrator. It picks its own range, holds the result for the chip's ADC and
sleeps between readings. Its reset and range switches are low-leakage
T-switches, whose middle node is driven to vcm while they are open, so the
open device sees only the OTA's offset. The design targets under 5 pA of
equivalent input leakage at 70 C.

The datasheet, doc/datasheet.md, gives the pins, modes, timing, the
specification table over the corners, the real-number model and its records.

## 1 Block diagram

```
   vcm pin (potentiostat reference) <--[ vcm_gen ] runs awake and asleep
      |
      +--[ reference switch, opens at each release ]---- vref on 30 pF
                                                       |   vth_hi vth_lo
 electrode   +---------------+    +------------------+ |  +-+------+-+
 I || 1G ||  |  fbcap        |    | sample_hold      | |  | comp_hi  |--+ hi
 100p ---we--+ 5p | 35p      +-+  |  bottom plate,   | |  | comp_lo  |--+ lo
    |        | tswitch x2    | |  |  half dummies    +-->vheld      |  |
  clamp      +--[ ota ]-vref-+-+--+------------------+--->(on out)  |  |
                 out --[ keeper: servo to vcm in sleep ]            |  |
 iref --[ bias ]--(OTA biases)       [ refgen ] vs vth_hi vth_lo    |  |
 clk rst_n en cds --[ cruvet_ctrl (SV) ]--[ drivers ]-- switch phases <-+
                range valid zero hold over settled --> chip
```

vcm comes from vcm_gen, a generator of a few tens of nA that runs awake and
asleep: a divider of two equal PMOS stacks puts its input at avdd/2, and a
subthreshold follower copies it onto 25 pF with a time constant of
milliseconds, so the pin keeps one level in every mode and moves slowly with
avdd. The OTA does not take vcm itself. Its reference vref is a 30 pF
capacitor that a small switch with a half-size dummy samples from vcm during
every reset and frees at every release, just before the reset switch opens,
so vcm's noise
and any supply move enter a reading once instead of multiplied by
1 + C_we/C_f. The open reset and range T-switches return their S3 charge to
vs, which has a string and a capacitor of its own. In sleep the reset switch
stays closed and keeper servoes out, and so we, to vcm at any electrode
current from -1 uA to +1 uA. The electrode keeps its bias, and the wake-up
after any sleep is the same as after a short one. An n+ junction on we
bounds it below avss when a negative current flows before the loop runs.

Every conversion is a frame: a reset release, N cycles of integration, a
bottom-plate sample, and a 12-cycle reset during which hold is high from
N + 1 to N + 11. The next frame's tracking starts at N + 12, one guard cycle
after hold falls, and its release at N + 17. With cds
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
| vcm | analog out | avdd/2 from vcm_gen, the same level awake and asleep, for the potentiostat and the ADC's negative input; gate loads only |
| iref | analog in | 1 uA bias current sourced by the chip |
| clk | in | 1 MHz clock |
| rst_n | in | Asynchronous reset, active low; the analog part is powered down while it is low |
| en | in | 1 converts, 0 sleeps (analog power-down after 100 cycles in reset) |
| cds | in | 1 adds a zero frame after each signal frame |
| range[2:0] | out | Range of the held value |
| valid, zero | out | Held value is a completed frame, and is a zero frame |
| hold | out | vheld may be sampled by the ADC (N + 1 to N + 11) |
| over | out | Input beyond the 4 uA full scale of range 0 |
| settled | out | The last upward try failed, or a range 5 reading completed, and no upward try has succeeded since (low after a wake-up or rst_n) |

A chip that sleeps between readings must keep en high until settled is
high, because upward tries happen only between completed readings.

## 3 Results

The results are given in the following table, copied from
build/signoff/cruvet/spec/table.md of the CI run of revision e7b9804
(`bash .ci/run` on a clean clone with an empty HOME, which runs `signoff
run` on every configuration in signoff/ through `make test`), with a last
column added. Every analog block is drawn, and every bench of the macro
simulates all of them from their extracted layouts (section 4), which the
last column states for each row. The integrator, bias, vcm_gen, keeper and
both comparators enter as Magic's netlists with their parallel fingers
merged and their shorted dummies dropped (`make simnet`,
cruvet/simnet.py), which signoff matches against the schematic. The
electrode's counter node is a DC source at avdd/2 through 1 kOhm in every
bench. Where a bench drives the drivers from sources instead of the
controller, each level comes through 1 kOhm.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Blocks extracted |
|---|---|---|---|---|---|---|---|---|
| Range choice on the step, typical (transistors) | at most 0 | 0 | readings | tt | 0 | 0 | met | all |
| Current reading on the step, typical (transistors) | at most 3 | 0.3097 | % | tt | 0.3097 | 0.3097 | met | all |
| Range choice on the step, every corner (transistors) | at most 0 | 0 | readings | tt | 0 | 0 | met | all |
| Current reading on the step, every corner (transistors) | at most 3 | 0.4222 | % | ff_hot | 0.2467 | 0.4222 | met | all |
| Current reading on the step with mismatch, untrimmed offsets (transistors) | at most 3 | 0.4463 | % | tt sample 4 | 0.2297 | 0.4463 | met | all |
| Equivalent input leakage, input open, 20.48 ms range (extracted core) | at most 5 | 0.3916 | pA | ff_hot | 0.3916 | 0.3916 | met | all |
| Equivalent input leakage with mismatch, 20.48 ms range (extracted core) | at most 5 | 0.40504 | pA | ff_hot sample 1 | 0.38963 | 0.40504 | met | all |
| Hold pedestal plus droop over 100 us (extracted core) | at most 2 | 1.778 | mV | ff_hot | 0.887 | 1.778 | met | all |
| Power-down release to first held value within 1%, 250 nA, 5 us range (transistors) | at most 20 | 18 | us | tt | 18 | 18 | met | all |
| Active supply current, 5 us range (transistors) | at most 40 | 30.955 | uA | tt | 30.955 | 30.955 | met | all |
| Analog power-down current (transistors) | at most 250 | 160.93 | nA | ff_hot | 160.93 | 160.93 | met | all |
| Integrator loop phase margin, worst of reset and both feedback capacitors, with the electrode (transistors) | at least 60 | 84.32 | deg | ss_cold | 84.32 | 85.115 | met | all |
| Held voltage of the model against the transistors at 100 nA | at most 3 | 1.0225 | mV | ff_hot | 0.42359 | 1.0225 | met | all, in the transistor run |
| Current resolved on the 20.48 ms range (model) | at most 20 | 0.71282 | pA | ff_hot | 0.65131 | 0.71282 | met (stretch) | all, in the transistor run |
| Output noise on the 40 us range, an estimate from .noise | at most 150 | 971.22 | uV | ff_hot | 703.59 | 971.22 | missed (stretch) | all |
| Self-checking bench of the controller around the model | at most 0 | 0 | failures | tt | 0 | 0 | met | none (RTL) |
| Unknown outputs after reset in Icarus | at most 0 | 0 | outputs | tt | 0 | 0 | met | none (RTL) |
| Routing, DRC and antenna violations of the controller in the stock flow | at most 0 | 0 | violations | tt | 0 | 0 | met | none (RTL) |
| Worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1877 | ns | tt | 0.1877 | 0.1877 | met | none (RTL) |
| Frames of the model and of the transistor macro at 100 nA that do not start together on the same range | at most 0 | 0 | frames | tt | 0 | 0 | met | all, in the transistor run |
| Reading on range 0 at 0.5, 2 and 3.5 uA of each sign, fixed phases (transistors, block run) | at most 3 | 0.96014 | % | ss_cold | 0.20675 | 0.96014 | met | all, in the block runs |
| Comparator trip points against 0.4/1.8 and 1.4/1.8 of avdd, without mismatch (block run) | at most 10 | 6.7114 | mV | ff_hot | 5.2648 | 6.7114 | met | all, in the block runs |
| Integrator loop phase margin with the input open, worst of reset and both capacitors (transistors) | at least 60 | 62.49 | deg | ff_hot cel=1f | 62.49 | 63.984 | met | all |
| Wake-up after a stationary sleep at +250 nA and -250 nA, 5 us range (transistors) | at most 20 | 18 | us | tt | 18 | 18 | met | all |
| Move of we, out and vcm over the last millisecond of the sleep (transistors) | at most 1 | 0.552 | mV | ss_cold | 0.0055 | 0.552 | met | all |
| we beyond either rail during the sleep bench, forward bias of its junctions (transistors) | at most 300 | 66.263 | mV | ss_cold | 0 | 66.263 | met | all |
| First valid reading after rst_n at +250 nA and -250 nA, range 0 (transistors) | at most 1 | 0.1899 | % | ss_cold | 0.0962 | 0.1899 | met | all |
| Range choice on the negative step, every corner (transistors) | at most 0 | 0 | readings | tt | 0 | 0 | met | all |
| Current reading on the negative step, every corner (transistors) | at most 3 | 1.2192 | % | ff_hot | 0.4113 | 1.2192 | met | all |
| Worst error of V_zero - V_signal against I (N - 2) T / C_f on the step (transistors) | at most 0.4 | 0.7142 | mV | ff_hot | 0.3306 | 0.7142 | missed | all |
| Worst error of V_zero - V_signal against I (N - 2) T / C_f on the negative step (transistors) | at most 0.4 | 1.0672 | mV | ff_hot | 0.3684 | 1.0672 | missed | all |
| Directed controller testbench: frames, hold window, range choice, sleep and settled (Icarus) | at most 0 | 0 | failures | tt | 0 | 0 | met | none (RTL) |
| Reading noise from the reference path on the 40 us range, an estimate from .noise (transistors) | at most 150 | 11.832 | uV | ff_hot | 8.7359 | 11.832 | met | all |
| Move of V_zero - V_signal for a 10 mV step of avdd in mid-frame on ranges 0, 1 and 2 (transistors) | at most 0.4 | 0.2102 | mV | ff_hot | 0.1098 | 0.2102 | met | all |
| we and vcm in a stationary sleep against their awake level, 0 A and +-250 nA (transistors) | at most 5 | 1.3812 | mV | ff_hot | 0.8013 | 1.3812 | met | all |
| we held by the keeper against vcm at -1 uA, 0 and +1 uA (keeper bench) | at most 5 | 3.6873 | mV | ss_cold | 3.325 | 3.6873 | met | all |
| rst_n release to the first valid reading within 1 %, current flowing from power-on (transistors) | at most 30 | 18.3 | us | tt iel=-250n | 18.3 | 18.3 | met | all |

The run ends SIGNOFF OPEN for signoff/cruvet.toml and SIGNOFF PASS for
each of the nine blocks' configurations. The only failures are the
project's two rows on the absolute error of V_zero - V_signal, missed at tt
and ff_hot after three recorded attempts (doc/notes/absolute-error.md),
which stand in signoff/pending with this run's figures. The stretch row on
noise is missed: the integrator's own noise over the reading's four
instants and the reset noise exceed 150 uV, while the reference path adds
10.1 uV at tt (row noise_ref). The stretch row on resolution is met by the
model (section 5). All six planted faults are caught: S1's well strapped
to avdd (LVS), S3 returned to out (row leak) and the reference switch left
closed through the frame (row vref_hold) in signoff/integrator.toml, two
ladder units exchanged in the drawing (LVS) and the upper window tap one
unit high in schematic and drawing alike (row taps) in
signoff/refgen.toml, and the back-off one reading long (row logic_bench)
in signoff/cruvet.toml. The blocks' own rows are given in section 4.

The step bench settles on range 1 at 250 nA and on range 2 at 45.54 nA at
every corner and at both signs. The plot below shows the electrode current,
the integrator output and vheld, and the range of the held value at tt
(`make step` draws the same plot from its own run).

![Step bench at tt](doc/step_tt.png)

The whole CI run of revision e7b9804, set-up included, took 42.7 minutes
of wall time on 8 cores (04:30:44 to 05:13:23 by the machine's clock),
against the 30 minutes aimed at. With every block extracted, each step and
step_neg run took 16 to 17 minutes of wall time with eight runs side by
side, against about 9 minutes with only the integrator and the
sample-and-hold drawn (doc/notes/run-time.md). The step plot above is
drawn by cruvet.plot from that run's tt record.

## 4 Layout

Every analog block of the macro is drawn, each by a short gdstk script of
its own in layout/ that places the devices and draws the wires by hand,
beside layout/devices.py, which holds the shared primitives (transistor
rows, series stacks, contacts, vias, taps, MIM units and poly resistor
bars). `make layout` writes build/layout/CELL.gds for every block and
`make layout-png` the pictures below. Each block has a configuration of
kind analog of its own, which runs DRC in Magic and KLayout, LVS in netgen
and capacitance extraction, and holds one row on that block alone at the
three corners. signoff/cruvet.toml lists every block with its layout, so
every bench of the macro simulates the whole analog part extracted. The
integrator, bias, vcm_gen and keeper enter the macro's benches as Magic's
netlists with their parallel fingers merged and their shorted dummies
dropped (`make simnet`), which signoff matches against the schematic. The
wires between the blocks are not drawn yet, and cells/cruvet.sp keeps its
estimates of the four longest (vcm, vs, strb_a and vheld).

The integrator's configuration also holds the row vref_hold, the move of
the held reference from the release to the sample with vcm moved by 1 mV
in mid-frame (benches/vref.sp, at most 10 uV at every corner), and three
planted faults, each a patch in tests/faults/ applied to a copy: S1's
n-well strapped to avdd in the drawing, which LVS must catch; S3 of the
reset and range T-switches returned to out instead of vs in the schematics
and the drawing alike, which the leak row must catch; and the reference
switch driven from the power-down pair, so that it stays closed through
every frame, which vref_hold must catch. refgen's configuration holds two
more: two ladder units exchanged in the drawing, so that vth_hi comes out
at 16/18 of avdd, which LVS must catch, and the upper tap moved one unit
up in the schematic and the drawing alike, which its row taps must catch.

The drawn cells' sign-off results are given in the following table, from
`signoff run` of each configuration in the CI run of e7b9804. Each row's
worst figure is taken over the three corners, or over five mismatch
samples at tt where the row has them, on the extracted layout.

| Cell | Configuration | Area (um2) | DRC, LVS, extraction | Row | Worst | Limit |
|---|---|---|---|---|---|---|
| integrator | signoff/integrator.toml | 115811 | pass | leak (leak_pa) | 0.3916 pA at ff_hot | at most 5 pA |
| integrator | signoff/integrator.toml | 115811 | pass | vref_hold (vref_move_uv) | 4 uV at ff_hot | at most 10 uV |
| sample_hold | signoff/sample_hold.toml | 1348.49 | pass | hold (error_mv) | 1.387 mV at ff_hot | at most 2 mV |
| comp_hi | signoff/comp_hi.toml | 1723.12 | pass | trip (trip_mv) | 14.76 mV at tt sample 5 | at least -18, at most 18 mV |
| comp_lo | signoff/comp_lo.toml | 1979.74 | pass | trip (trip_mv) | 16.76 mV at tt sample 4 | at least -18, at most 18 mV |
| refgen | signoff/refgen.toml | 16079.2 | pass | taps (error_mv) | 5.604 mV at ff_hot | at most 7 mV |
| bias | signoff/bias.toml | 5232.36 | pass | branches (branch_pct) | 3.342 % at ff_hot | at most 5 % |
| vcm_gen | signoff/vcm_gen.toml | 29554.5 | pass | vcm_level (vcm_err_mv) | 0.1664 mV at ff_hot | at least -1, at most 1 mV |
| keeper | signoff/keeper.toml | 32777.8 | pass | keep_out (keep_out_mv) | 0.6873 mV at ss_cold | at most 5 mV |
| drivers | signoff/drivers.toml | 7699.12 | pass | phase_order (phase_order_ns) | 3.894 ns at ff_hot | at least 1 ns |

In the sample-and-hold, each top-plate switch has its half-size dummy beside
it on held, and the bottom-plate switch sits next to the 2 pF capacitor.

![Sample-and-hold layout](doc/layout_sample_hold.png)

The integrator's OTA is drawn in rows of units of one or two fingers. The
input quarters are placed in the order A B C D D C B A, a common centroid,
the 3:1 top mirrors are interleaved as A A B A A B A A, the PMOS cascodes as
A B B A A B B A and the NMOS cascodes as A B B A, and every row ends in
dummies whose terminals are all on the row's rail. Every row has a second
tap under its diffusion. The T-switches are placed under the out exit of the
feedback array. S1 of each has an n-well of its own tied to its node m, the
range switch's S1 has an NMOS leg in the NMOS switch row (so the 35 pF
follows out low in the window on range 0, doc/notes/range0-switch.md), and
the range switch's short S4 is placed in a row of its own with its well at
avdd. The reference switch, S1 of 0.84/0.35 and its half-size dummy in one
n-well on vcm, sits in a row of its own below the OTA, so vref's wiring
stays away from out and from the reset and range phases. The clamp diode
from we to avss sits beside the reset switch's S1. fbcap is a 5 x 5 array of 49.85 um
units at a pitch of 54 um with the 5 pF unit in the centre, the seven 35 pF
units round it, four units from we to avss at the centres of the edges
(20 pF that keeps the loop stable with the input open), six units of C_ref
from vref to avss in the two lower corners, joined by a met4 strap below
the array, and dummies on avss in the rest. A met3 guard on avss runs
round the 5 pF unit, between its bottom plate (out) and those of the 35 pF
units (x35), so that the field between them ends on avss instead of adding
to the 5 pF. we leaves the array in met4 and out and x35 in met2, all toward
the switches and the OTA, while the switch phases leave the switch block
downward.

![Integrator layout](doc/layout_integrator.png)

comp_hi and comp_lo are each drawn as mirror images about one vertical
axis. Every device of a matched pair is split into two fingers placed
A B B A about the axis with dummies at the row ends, the cross-coupled
devices are mirror images whose coupling is a crossing of two tracks at
the axis, and every track of a pair is split there, so that both halves
carry the same wiring (a femtofarad of imbalance moves a trip point by
about 40 mV, doc/notes/comparator-wiring-balance.md). The tail and clock
wiring sit a row away from the input pair, and the clock's tracks span the
cell so that they couple alike into both halves.

![comp_hi layout](doc/layout_comp_hi.png)

![comp_lo layout](doc/layout_comp_lo.png)

refgen's 57 resistor bars of res_high_po (0.35 um wide) stand side by side
at the kit's pitch: a dummy, the 18 ladder units, a dummy, the 36 segments
of the vs string and a dummy. The four units above vth_hi and the four
below vth_lo each sit in two pairs mirrored about the ladder's centre, so
each tap's ratio is a common-centroid sum, and both taps leave on met3. The
upper half of the vs string takes the nine outer segments at each end and
the lower half the 18 in the middle, so the two halves share a centre. The
PMOS and NMOS gates of both strings sit over the vs capacitor, and the
three decoupling capacitors stand in one column beside the strings.

![refgen layout](doc/layout_refgen.png)

In bias, the vbn diode stands between its two copies in the NMOS row, and
the vbp diode beside its copy in the PMOS row, each group between dummies
of its own size, with every gate of a polarity on one row. The two
160 kOhm strings are four bars each in one array with a dummy bar at each
end, and the 2 pF decoupling of vbnc sits beside them.

![bias layout](doc/layout_bias.png)

vcm_gen's input pair, cascodes and high-Vt mirror are each drawn as A B B A
halves between dummies, so a linear gradient along a row cancels in the
follower's offset. The two divider stacks are identical rows, the upper in
a well on avdd and the lower in a well on mid, each with a copy of xbc's
size at its end. The 25 pF hold capacitor and the start-up capacitor are
single MIM plates beside the rows.

![vcm_gen layout](doc/layout_vcm_gen.png)

The keeper's error amplifier (pair, cascodes and mirror) follows the same
A B B A plan. The reference divider is two identical two-gate stacks and
the ten low-Vt devices of the reference are two five-gate stacks. The NMOS
follower is four units of its replica's width with the replica in the
middle, and the PMOS follower four fingers of 4 um beside its replica in a
well of its own, so the idle ratio of four holds as drawn. The 3 pF and
1 pF capacitors stand right of the risers.

![keeper layout](doc/layout_keeper.png)

The drivers are drawn as five chains (reset and reference, range, sample,
strobe, power-down), each an NMOS row with its PMOS row above and a met3
riser for every net that both carry. The series devices of the NOR and the
NAND share their middle node as a drain, and the supplies run in two met3
columns left of the rows.

![drivers layout](doc/layout_drivers.png)

## 5 Model, controller bench and flow

model/cruvet_model.sv is a real-number model of the analog part, frame by
frame: the integrator with the corner's effective feedback capacitance,
start and reset levels and leakage, the sample-and-hold's pedestal and
droop, the comparators' trip points and seeded noise. It runs with the same
controller as the transistors (model/cruvet_macro.sv). The bench `model`
of signoff/cruvet.toml measures its parameters at each corner from short
block runs of the extracted blocks, prints each one as a figure, and then
compares the model with the transistor macro at 100 nA frame by frame.

The controller has a self-checking testbench around the model
(tests/rtl/tb_cruvet_logic.sv: directed and seeded random currents, steps,
sleeps and resets, checked against a reference controller written from the
frame and range rules) and a reset test in Icarus on the RTL and on the
synthesised netlist (tests/rtl/tb_cruvet_reset.sv). The bench `logic` prints
both counts, and the planted fault backoff_off_by_one must make the logic
bench fail. flow/run.py takes the controller through the stock OpenROAD flow
on sky130hd at a slow and a fast corner with a 5 % derate, and the bench
`flow` prints its violations and worst slack. The routed controller is
shown below (`make flow-png`).

![Routed controller](doc/controller_routed.png)

## 6 Use

The project needs the machine's EDA tools (ngspice 45 with d_cosim and the
Icarus bridge, Icarus Verilog, the SKY130 PDK under `$PDK_ROOT`) and the
sign-off command `signoff`, which judges every bench against the locked
limits. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure stands in `signoff/pending`.

On a fresh machine two commands do all the set-up:

```
make step     # main job: step bench at tt, plot in doc/step_tt.png
make test     # Python tests, controller testbench, signoff run of signoff/*.toml
```

Both install the Python package and its test, plot and layout extras with
pip, and build the controller for d_cosim (`make rtl`), the GDS of the
drawn blocks (`make layout`) and their merged netlists
(`make simnet`). `make test` runs `signoff run` on every
configuration in signoff/ side by side, writes each one's output to
build/signoff-logs/, prints them in turn and fails if any run fails.
`bash .ci/run` installs the system packages as well and runs `make test`. Other targets are `make gmid`
(gm/ID tables in build/gmid/), `make rtl-test` (the controller's Icarus
testbench), `make rtl-smoke` (the controller in ngspice with stand-in
comparators), `make review` (the design-review runs, outside CI),
`make -j 2 crossings` (each block's shortest bench at the crossings of supply,
temperature and process, outside CI, written to doc/crossings.md),
`make layout` (the GDS of every drawn block), `make simnet` (the
extracted netlists with their fingers merged and resistor segments joined,
in build/extracted/), `make layout-png` (the layout pictures in doc/), `make wake-plot` (the wake bench at tt and
doc/wake_tt.png), `make model-params` (the model bench at tt, ss_cold and
ff_hot, whose parameters it writes to model/params/), `make ramp` and
`make transfer` (the model's long records, written to doc/ramp.md and
doc/transfer.md with their plots), `make logic-test` (the controller's
self-checking bench and reset test), `make flow` and `make flow-png` (the
controller through the stock flow, and doc/controller_routed.png). One
bench at one corner runs with
`signoff sim signoff/cruvet.toml BENCH --corner tt --samples 0`.

## 7 Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | One leaf subcircuit a file, and the parents integrator.sp and cruvet.sp |
| layout/ | One layout script a block, the shared device primitives and the picture generator |
| benches/ | ngspice decks, one per bench of the configurations in signoff/ |
| rtl/ | Range controller and its d_cosim wrapper |
| model/ | Real-number model of the analog part, its macro wrapper and testbench, and the parameter sets of the corners |
| flow/ | Script, settings and constraints of the controller's stock flow |
| cruvet/ | gm/ID tables, bench measurements and plots (Python) |
| signoff/ | Locked limits, the macro's and each drawn block's configuration, and the list of open items |
| tests/ | Python tests, the controller's testbenches, planted faults and the logic bench's parameters |
| doc/ | Design review table and notes on design failures |
