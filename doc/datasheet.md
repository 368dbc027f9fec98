# cruvet datasheet

cruvet is a SKY130 hard macro that measures a bidirectional working-electrode
current from 100 pA to 1 uA, and up to 4 uA on its widest range. The current
is integrated on a folded-cascode OTA with MIM feedback capacitors around a
virtual ground at avdd/2. The macro picks its own range, holds each result
on vheld for the chip's ADC, and powers its analog part down between
readings. Its reset and range switches are low-leakage T-switches, whose
middle node is driven to a copy of vcm while they are open, so the open
device sees only the OTA's offset. The OTA's reference is sampled from vcm
at every reset and held through the frame, so the reference's noise and a
move of the supply enter a reading once. vcm keeps one level awake and
asleep, and in sleep the keeper servoes the electrode to it. The leakage
figure is in section 5 (every block extracted, CI run named there).

## 1 Block diagram

The analog part and the controller are connected as shown below. Every
switch phase reaches its switch through the static CMOS drivers.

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
 clk rst_n en cds --[ cruvet_ctrl ]--[ drivers ]-- switch phases <-----+
                range valid zero hold over settled --> chip
```

## 2 Pins and supplies

The macro's pins are listed in the following table. Analog levels are given
for avdd = 1.8 V and scale with avdd.

| Pin | Direction | Description |
|---|---|---|
| avdd, avss | supply | Analog supply, 1.71 to 1.89 V |
| dvdd, dvss | supply | Controller supply, 1.71 to 1.89 V |
| we | analog | Working electrode, held at vcm plus the OTA's offset |
| vheld | analog out | Held integrator voltage, for a buffered ADC input of about 200 fF |
| vcm | analog out | avdd/2 from vcm_gen, the same level awake and asleep, for the potentiostat's reference and the ADC's negative input; gate loads only |
| iref | analog in | 1 uA bias current sourced by the chip |
| clk | in | 1 MHz clock |
| rst_n | in | Asynchronous reset, active low; the analog part is powered down while it is low |
| en | in | 1 converts, 0 sleeps |
| cds | in | 1 adds a zero frame after each signal frame (the normal mode) |
| range[2:0] | out | Range of the held value |
| valid | out | The held value belongs to a completed frame |
| zero | out | The held value is a zero frame |
| hold | out | vheld may be sampled by the ADC |
| over | out | The input is beyond the full scale of range 0 |
| settled | out | The last upward try failed, or a range 5 reading completed, and no upward try has succeeded since |

### 2.1 The vcm pin

vcm is the output of vcm_gen: two equal stacks of PMOS diodes, each device
in a well of its own, put its input at avdd/2, and a follower of a few nA
copies that level onto 25 pF. The generator runs awake and asleep, so the
pin has one level in every mode, and the keeper servoes the electrode to it
in sleep. Its time constant toward avdd/2 is milliseconds, so a step of the
supply reaches the pin slowly. The pin's figures are given in the following
tables (`signoff sim signoff/cruvet.toml vcm --corner C --samples 0` at
revision 2092099, schematic). The spread over five mismatch samples is from
an earlier run of the same bench with `--samples 5`, on the same vcm_gen.

| Corner | vcm - avdd/2 (mV) | Spread, 5 samples (mV) | Supply current (nA) | Move 80 us after a 10 mV avdd step (uV) | Within 1 mV after power-on (ms) |
|---|---|---|---|---|---|
| tt | 0.078 | -1.53 to +1.86 | 4.05 | 3.9 | 9.9 |
| ss_cold | 0.040 | -1.58 to +1.86 | 0.92 | 2.8 | 39.6 |
| ff_hot | 0.123 | -1.42 to +1.84 | 21.5 | 29.2 | 8.3 |

| Corner | Noise density at 1 Hz (nV/rtHz) | at 100 Hz (nV/rtHz) | at 10 kHz (nV/rtHz) | Noise 1 Hz to 100 MHz (uV rms) | Difference of two samples 57 us apart (uV rms) |
|---|---|---|---|---|---|
| tt | 8430 | 345 | 2.4 | 19.4 | 1.43 |
| ss_cold | 6180 | 73.5 | 1.2 | 7.2 | 0.87 |
| ff_hot | 6500 | 1007 | 7.6 | 27.3 | 3.24 |

The generator and its loads are the same awake and asleep, so these
figures hold in both modes. The density falls past the generator's corner,
about 5 Hz at tt, 1 Hz at ss_cold and 20 Hz at ff_hot, which its time
constant sets (32 ms, 0.13 s and 7 ms).

The pin drives gate loads only. Its output resistance is about 0.3 GOhm at
ff_hot and 5 GOhm at ss_cold, so a static load of 1 pA moves it by 0.3 to
5 mV, and a potentiostat or ADC input on it must be a gate. Charge drawn
from the pin returns only through that resistance: each fC moves it by
about 40 uV. The reference switch inside the integrator exchanges only its
own switching charge with the pin at each reset, about 120 uV at each
release and back at the next reset (row vref_hold's bench, extracted core,
CI run of 2092099). A potentiostat that follows the pin passes the pin's
noise below its own bandwidth to the electrode, where the electrode's
capacitance turns it into current: at 8 uV/rtHz near 1 Hz and 100 pF, a
few fA/rtHz. The reading sees the pin's noise only through the difference
of two reference samples, 10.1 uV rms of a range 2 reading at tt (row
noise_ref).

## 3 Operation

### 3.1 Frames and ranges

Every conversion is a frame: a reset release, N cycles of integration, a
bottom-plate sample, a 12-cycle hold during which the integrator is reset,
and five cycles of tracking before the next release. Full scale is the
current that swings out by 0.5 V in N cycles. The six ranges are given in
the following table.

| Range | N (cycles) | Feedback | Full scale | Frame (cycles) |
|---|---|---|---|---|
| 0 | 5 | 40 pF | 4 uA | 22 |
| 1 | 5 | 5 pF | 500 nA | 22 |
| 2 | 40 | 5 pF | 62.5 nA | 57 |
| 3 | 320 | 5 pF | 7.81 nA | 337 |
| 4 | 2560 | 5 pF | 977 pA | 2577 |
| 5 | 20480 | 5 pF | 122 pA | 20497 |

With cds high each reading is a signal frame followed by a zero frame of two
cycles on the same capacitor, and the current is

    I = C_f (V_zero - V_signal) / ((N - 2) T_clk)

where C_f is the feedback capacitance of the part (5 pF or 40 pF at nominal)
and positive current flows into we. The MIM capacitance of the kit's
corners spans 4.43 pF (ff_hot) to 5.60 pF (ss_cold) for the 5 pF unit, so
the full scales move by -11 % to +12 % with it: range 0 ends at 3.55 uA on
a fast part and at 4.48 uA on a slow one. Every reading in this datasheet
uses the C_f of its corner. A chip that needs the absolute current to better
than the capacitor's spread must calibrate C_f, for example with a known
current on range 1. The pair removes the OTA's offset, the
reset switch's injection and I R_on, and the sample-and-hold's pedestal,
because both frames carry them alike. With cds low, a reading is taken
against vcm over N cycles.

### 3.2 Range choice

A comparator strobe outside the window (out above vth_hi or below vth_lo,
1.4/1.8 and 0.4/1.8 of avdd) aborts the frame, and the next frame runs on
the next shorter range, or raises over on range 0. After a completed
reading the next signal frame tries the next longer range, unless the
back-off is running: a failed try returns to the range and waits four
completed readings before the next try. The controller thus settles on the
longest range whose swing stays inside the window. After rst_n the range is
0. settled rises when an upward try fails or a range 5 reading completes,
and falls when an upward try succeeds, at a wake-up and at rst_n.

### 3.3 The ADC's window

hold is high from k = N + 1 to N + 11 of each completed frame, counted from
the frame's reset release, and vheld is isolated from the integrator
throughout. Tracking for the next frame starts one guard cycle later, at
N + 12. The ADC samples vheld during hold, and reads range, valid and
zero with it.

### 3.4 Sleep and wake

en low aborts any frame at the next edge and closes the reset switch. The
analog part stays powered in reset for 100 cycles, then the power-down
rises and valid falls, unless en rose again. valid stays high through the
sleep only if en fell while hold was high. In sleep the keeper servoes out,
and through the closed reset switch we, to vcm at any electrode current from
-1 uA to +1 uA, so the electrode keeps its bias and a wake-up after any sleep
is the same as after a short one. rst_n low powers the analog part down
like a sleep. After its release the first edge with en high starts the
analog part with a 12-cycle reset, and the first frame runs on range 0. A wake-up
resumes on the range of the last completed reading after a 12-cycle reset,
and tries upward only after a reading has completed since. A chip that
sleeps between readings must keep en high until settled is high.

### 3.5 Readings after a change of the current

A reading is only as good as the current is steady across its two frames.
When the current steps between the signal frame and its zero frame, the
zero frame integrates the new current for two cycles and the pair reads
neither value: a step from 64 nA to 510 nA read -414 % and was flagged
valid (design review). After a fall of the current the back-off keeps the
controller on the range that suited the larger current for up to four more
readings before it tries a longer one, so those readings swing only a small
part of the window and carry their noise and offsets magnified (a fall from
400 nA to 6 nA left three readings on range 1 with a 3.6 mV swing). The
chip should apply two rules:

| Case | Rule |
|---|---|
| The current may have changed within a reading | Discard a reading whose V_zero - V_signal differs from the previous reading on the same range by more than the chip's own tolerance, and take the next one |
| A swing under an eighth of the window (0.125 V at 1.8 V) | Discard the reading, or average it with the next ones, until settled is high on a range whose swing is larger |

## 4 Timing

A signal frame on range 1 (N = 5) and its zero frame are shown below, one
character a clock cycle, with k counted from the signal frame's release. A
dot marks an in-frame strobe and a caret the last strobe at the sample.

```
k         -5   0    5    10   15   20   25   30   35   40
          |    |    |    |    |    |    |    |    |    |
reset    ‾‾‾‾‾‾______‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾___‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾_
track    _‾‾‾‾‾‾‾‾‾‾____________‾‾‾‾‾‾‾____________‾‾‾‾‾_
strobe         .... ^                . ^
hold     ____________‾‾‾‾‾‾‾‾‾‾_________‾‾‾‾‾‾‾‾‾‾_______
vheld            V_signal held           V_zero held
```

The reset opens at k = 0 and the in-frame strobes come on falling edges from
k = 0.5 to N - 1.5. At k = N the bottom plate opens (the sample), the top
plate opens, the bottom plate closes to avss again and the last strobe
follows. The reset closes at N + 1, hold is high from N + 1 to N + 11,
tracking starts at N + 12 and the zero frame's release comes at N + 17.
At each release the reference switch opens a few ns before the reset
switch, so vref is frozen before the integration starts.
The range switch may change only from N + 1 to k = -6 of the next frame.

Sleep and wake are shown below, in cycles from the fall of en, for a sleep
that ends at cycle W and a first signal frame of N cycles. valid stays
high into the sleep only if en fell while hold was high, as drawn here.

```
cycle        0          100                   W           W+12       W+13+N
en          ‾_________________________________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾
reset       _‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾___________‾‾‾‾‾‾‾
power-down  ____________‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾______________________________
valid       ‾‾‾‾‾‾‾‾‾‾‾‾_____________________________________________‾‾‾‾‾‾‾
```

The wake bench measures 18 us from the power-down release to the first held
value within 1 % at 250 nA on range 1, at every corner and both signs
(limit 20 us). The plot below shows the bench at tt (`make wake-plot`): two
sleeps of 200 us at +250 nA and at -250 nA, we held near avdd/2 by the
keeper, and the held values before and after each sleep. The plot is from
a run of `make wake-plot` committed with revision a4b8900, before the held reference and
the keeper servo; the wake row's figures in section 5 are from the CI run
named there.

![Wake bench at tt](wake_tt.png)

## 5 Specification

The specification table below is generated from the values of one CI run
(build/signoff/*/spec/values.csv) by `python3 -m cruvet.datasheet`. Least,
typical and greatest are taken over the corners of the locked limits file
(tt; ss_cold: ss, 1.71 V, 0 C; ff_hot: ff, 1.89 V, 70 C), and over the
mismatch samples of a row that has them. Typical is the tt value where the
row is run at tt alone. The source column says whether a figure comes from
the transistors, with every analog block simulated from its extracted
layout, from the real-number model, or from the controller's RTL and
routed netlist. The rows of the blocks' own configurations follow the
macro's, each on its block alone.

<!-- specification table: generated by python3 -m cruvet.datasheet, do not edit -->
The figures below are from the CI run of revision e7b9804 (bash .ci/run on a clean clone with an empty HOME, 04:30 to 05:13 UTC on 2026-12-24).

| Row | Limit | Least | Typical | Greatest | Unit | Source | Status |
|---|---|---|---|---|---|---|---|
| Range choice on the step, typical (transistors) | at most 0 | 0 | 0 | 0 | readings | transistors, every block extracted | met |
| Current reading on the step, typical (transistors) | at most 3 | 0.3097 | 0.3097 | 0.3097 | % | transistors, every block extracted | met |
| Range choice on the step, every corner (transistors) | at most 0 | 0 | 0 | 0 | readings | transistors, every block extracted | met |
| Current reading on the step, every corner (transistors) | at most 3 | 0.2467 | 0.3097 | 0.4222 | % | transistors, every block extracted | met |
| Current reading on the step with mismatch, untrimmed offsets (transistors) | at most 3 | 0.2297 |  | 0.4463 | % | transistors, every block extracted | met |
| Equivalent input leakage, input open, 20.48 ms range (extracted core) | at most 5 | 0.3916 |  | 0.3916 | pA | transistors, every block extracted | met |
| Equivalent input leakage with mismatch, 20.48 ms range (extracted core) | at most 5 | 0.3896 |  | 0.405 | pA | transistors, every block extracted | met |
| Hold pedestal plus droop over 100 us (extracted core) | at most 2 | 0.887 | 1.344 | 1.778 | mV | transistors, every block extracted | met |
| Power-down release to first held value within 1%, 250 nA, 5 us range (transistors) | at most 20 | 18 | 18 | 18 | us | transistors, every block extracted | met |
| Active supply current, 5 us range (transistors) | at most 40 | 30.96 | 30.96 | 30.96 | uA | transistors, every block extracted | met |
| Analog power-down current (transistors) | at most 250 | 160.9 |  | 160.9 | nA | transistors, every block extracted | met |
| Integrator loop phase margin, worst of reset and both feedback capacitors, with the electrode (transistors) | at least 60 | 84.32 | 84.72 | 85.12 | deg | transistors, every block extracted | met |
| Held voltage of the model against the transistors at 100 nA | at most 3 | 0.4236 | 0.6336 | 1.022 | mV | model, parameters from block runs of the extracted blocks | met |
| Current resolved on the 20.48 ms range (model) | at most 20 | 0.6513 | 0.6722 | 0.7128 | pA | model, parameters from block runs of the extracted blocks | met (stretch) |
| Output noise on the 40 us range, an estimate from .noise | at most 150 | 703.6 | 812.4 | 971.2 | uV | transistors, every block extracted, .noise estimate | missed (stretch) |
| Self-checking bench of the controller around the model | at most 0 | 0 | 0 | 0 | failures | RTL and model in Icarus | met |
| Unknown outputs after reset in Icarus | at most 0 | 0 | 0 | 0 | outputs | RTL and model in Icarus | met |
| Routing, DRC and antenna violations of the controller in the stock flow | at most 0 | 0 | 0 | 0 | violations | routed controller, OpenROAD | met |
| Worst setup or hold slack at the slow and fast corners with a 5% derate | at least 0 | 0.1877 | 0.1877 | 0.1877 | ns | routed controller, OpenROAD | met |
| Frames of the model and of the transistor macro at 100 nA that do not start together on the same range | at most 0 | 0 | 0 | 0 | frames | model, parameters from block runs of the extracted blocks | met |
| Reading on range 0 at 0.5, 2 and 3.5 uA of each sign, fixed phases (transistors, block run) | at most 3 | 0.2068 | 0.3882 | 0.9601 | % | transistors, extracted blocks, block run | met |
| Comparator trip points against 0.4/1.8 and 1.4/1.8 of avdd, without mismatch (block run) | at most 10 | 5.265 | 5.918 | 6.711 | mV | transistors, extracted blocks, block run | met |
| Integrator loop phase margin with the input open, worst of reset and both capacitors (transistors) | at least 60 | 62.49 |  | 63.98 | deg | transistors, every block extracted | met |
| Wake-up after a stationary sleep at +250 nA and -250 nA, 5 us range (transistors) | at most 20 | 18 | 18 | 18 | us | transistors, every block extracted | met |
| Move of we, out and vcm over the last millisecond of the sleep (transistors) | at most 1 | 0.0055 | 0.0055 | 0.552 | mV | transistors, every block extracted | met |
| we beyond either rail during the sleep bench, forward bias of its junctions (transistors) | at most 300 | 0 | 0 | 66.26 | mV | transistors, every block extracted | met |
| First valid reading after rst_n at +250 nA and -250 nA, range 0 (transistors) | at most 1 | 0.0962 | 0.0962 | 0.1899 | % | transistors, every block extracted | met |
| Range choice on the negative step, every corner (transistors) | at most 0 | 0 | 0 | 0 | readings | transistors, every block extracted | met |
| Current reading on the negative step, every corner (transistors) | at most 3 | 0.4113 | 0.6807 | 1.219 | % | transistors, every block extracted | met |
| Worst error of V_zero - V_signal against I (N - 2) T / C_f on the step (transistors) | at most 0.4 | 0.3306 | 0.4645 | 0.7142 | mV | transistors, every block extracted | missed |
| Worst error of V_zero - V_signal against I (N - 2) T / C_f on the negative step (transistors) | at most 0.4 | 0.3684 | 0.6856 | 1.067 | mV | transistors, every block extracted | missed |
| Directed controller testbench: frames, hold window, range choice, sleep and settled (Icarus) | at most 0 | 0 | 0 | 0 | failures | RTL in Icarus | met |
| Reading noise from the reference path on the 40 us range, an estimate from .noise (transistors) | at most 150 | 8.736 | 10.07 | 11.83 | uV | transistors, every block extracted, .noise estimate | met |
| Move of V_zero - V_signal for a 10 mV step of avdd in mid-frame on ranges 0, 1 and 2 (transistors) | at most 0.4 | 0.1098 | 0.1546 | 0.2102 | mV | transistors, every block extracted | met |
| we and vcm in a stationary sleep against their awake level, 0 A and +-250 nA (transistors) | at most 5 | 0.8013 | 0.9421 | 1.381 | mV | transistors, every block extracted | met |
| we held by the keeper against vcm at -1 uA, 0 and +1 uA (keeper bench) | at most 5 | 3.325 | 3.491 | 3.687 | mV | transistors, every block extracted | met |
| rst_n release to the first valid reading within 1 %, current flowing from power-on (transistors) | at most 30 | 18.3 |  | 18.3 | us | transistors, every block extracted | met |
| Equivalent input leakage, input open, 20.48 ms range (extracted integrator) | at most 5 | 0.3916 |  | 0.3916 | pA | transistors, every block extracted | met |
| Move of vref from the release to the sample, vcm moved by 1 mV in mid-frame (extracted integrator) | at most 10 | 0.9 | 2.1 | 4 | uV | transistors, every block extracted | met |
| Hold pedestal plus droop over 100 us (extracted sample-and-hold) | at most 2 | 0.635 | 1.036 | 1.387 | mV | transistors, every block extracted | met |
| Trip point less the 1.4/1.8 avdd tap, five mismatch samples (extracted comp_hi) | at least -18, at most 18 | 0.255 |  | 14.76 | mV | extracted comparator | met |
| Trip point less the 0.4/1.8 avdd tap, five mismatch samples (extracted comp_lo) | at least -18, at most 18 | -9.745 |  | 16.76 | mV | extracted comparator | met |
| Worst error of vth_hi, vth_lo and vs against 14/18, 4/18 and 1/2 of avdd (extracted refgen) | at most 7 | 4.309 | 4.69 | 5.604 | mV | extracted refgen | met |
| Worst error of the vbp, vbpc and vbnc branch currents against iref (extracted bias) | at most 5 | 1.149 | 1.149 | 3.342 | % | extracted bias | met |
| vcm - avdd/2, started generator (extracted vcm_gen) | at least -1, at most 1 | 0.0703 | 0.1132 | 0.1664 | mV | extracted vcm_gen | met |
| Largest |out - vcm| over the last 0.5 ms of a 2 ms sleep at -1 and +1 uA (extracted keeper) | at most 5 | 0.3249 | 0.491 | 0.6873 | mV | extracted keeper | met |
| Least gap in the order bottom plate open, top plate open, bottom plate closed and strobe (extracted drivers) | at least 1 | 3.894 | 4.557 | 5.553 | ns | extracted drivers | met |
<!-- end of specification table -->

### 5.1 Unmet and stretch rows

Every row that is not met, and every stretch row, is listed below with its
best figure.

| Row | Limit | Best figure | Reason |
|---|---|---|---|
| Worst error of V_zero - V_signal on the step (project row step_abs_error) | 0.4 mV | 0.3306 mV at ss_cold, 0.4645 mV at tt, 0.7142 mV at ff_hot | Missed after three recorded attempts (doc/notes/absolute-error.md). On range 2 it is a gain error of the integrator, C_eff 0.14 % above C_f at tt, which the OTA's finite gain low in the window times the loop's noise gain of about 26 accounts for. The step's reading rows (3 %) are met with a wide margin |
| The same on the negative step (project row step_neg_abs_error) | 0.4 mV | 0.3684 mV at ss_cold, 0.6856 mV at tt, 1.0672 mV at ff_hot | As above |
| Output noise on the 40 us range (stretch, .noise estimate) | 150 uV | 703.6 uV at ss_cold, 812.4 uV at tt, 971.2 uV at ff_hot | The integrating OTA's noise, weighted by the reading's four instants, dominates, and the reset noise frozen in each of two frames alone is 200 uV at tt. The reference path adds 10.1 uV at tt (row noise_ref) |
| Current resolved on the 20.48 ms range (stretch, model) | 20 pA | met, 0.71 pA at ff_hot | |

The figures above are from the CI run of revision e7b9804, every block
extracted.

### 5.2 Supply, reference and power-down

- A 10 mV step of avdd in the middle of a frame moves V_zero - V_signal by
  at most 0.155 mV at tt, 0.110 mV at ss_cold and 0.210 mV at ff_hot
  (row supply_step, ranges 0, 1 and 2, against the same frames without the
  step).
- Of the 812.4 uV rms of a range 2 reading at tt, the reference path
  (vcm_gen, the reference sample on C_ref, refgen and bias) contributes
  10.1 uV rms; 8.7 uV at ss_cold and 11.8 uV at ff_hot (row noise_ref).
- The analog power-down current at ff_hot, averaged over a stationary
  sleep at 0 A, is 160.9 nA (row pd_current). With the electrode at
  +250 nA and -250 nA it is 140.6 and 147.7 nA, less what the electrode
  itself draws through the keeper, and with rst_n held low 160.9 nA (pd and
  sleep benches). In sleep we and the vcm pin stay within 1.4 mV of their
  awake level at 0 A and at +-250 nA at every corner (row sleep_bias).

All from the CI run of revision e7b9804, transistors with every block
extracted.

The model's transfer (section 7) adds one known limit. Range 0 ends at
3.55 uA at ff_hot, where C_f is 11 % low, so 3.98 uA raises over there and
gives no reading.

## 6 Real-number model

model/cruvet_model.sv models the analog part frame by frame and runs with
the same controller as the transistors (model/cruvet_macro.sv). Its
equations are:

- In reset, out = vcm + V_reset + I R_reset.
- At the release, out starts at vcm + V_start + I R_start, plus a normal draw
  of the release noise, which stays frozen for the frame.
- While integrating, out = V_release - (Q + (I + I_leak) t) / C_eff, clamped
  to the OTA's swing. On the 5 pF ranges V_start and C_eff are one fit; on
  range 0 both are interpolated in I between measured currents, because the
  range switch's resistance depends on where out swings.
- At the sample, vheld = out + P(out - vcm) plus a normal draw of the sample
  noise, with the pedestal P a quadratic in the level, and vheld then
  droops at a rate linear in the level.
- Each comparator decides out against its trip point at the rising edge of
  the strobe and holds its decision until the next strobe.

The model bench (`model` in signoff/cruvet.toml) measures every parameter
at the corner from short block runs through the corner's header and
netlist. The references and both comparators are run on ramps with the load
of out, the leakage into we with out at three levels, and the feedback
capacitors at 10 kHz. The analog part runs a fixed frame sequence, which
gives C_eff and the start and reset levels: 5-cycle frames at +-250 nA and
20-cycle frames at +-100 nA on 5 pF, and 5-cycle frames at +-0.5, +-2 and
+-3.5 uA on 40 pF. The sample-and-hold is sampled at five levels, and the
noise terms come from the noise bench's .noise estimate of the integrator.
The bench then runs the model and the transistor macro with its controller
at 100 nA from rst_n, and compares the held value of every frame. The
parameters of the three corners, as `make model-params` wrote them, are
given in the following table.

<!-- model parameters: generated by python3 -m cruvet.datasheet, do not edit -->
| Parameter | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| C_f of the 5 pF ranges | pF | 5 | 5.596 | 4.433 |
| C_f of range 0 | pF | 40 | 44.77 | 35.46 |
| C_eff, 5 pF | pF | 5.007 | 5.603 | 4.442 |
| C_eff, 40 pF | pF | 40.03 | 44.81 | 35.51 |
| vcm | V | 0.9008 | 0.8563 | 0.9453 |
| Upper trip point | V | 1.399 | 1.327 | 1.47 |
| Lower trip point | V | 0.4056 | 0.3849 | 0.4264 |
| V_reset | mV | 0.1111 | 0.1134 | 0.1114 |
| R_reset | kOhm | 1.803 | 0.862 | 2.364 |
| V_start, 5 pF | mV | -2.004 | -0.821 | -3.603 |
| R_start, 5 pF | kOhm | 42.98 | 37.08 | 51.71 |
| V_start, 40 pF | mV | -0.08119 | 0.1105 | -0.2916 |
| R_start, 40 pF | kOhm | 2.333 | 0.6871 | 3.258 |
| I_leak | pA | -0.003234 | -8.327e-05 | -0.3919 |
| Pedestal at vcm | mV | 0.5074 | 0.363 | 0.8134 |
| Pedestal slope | mV/V | 1.064 | 0.5412 | 1.685 |
| Pedestal curvature | mV/V2 | 1.81 | 1.615 | 1.587 |
| Droop at vcm | mV/ms | -0.03412 | 0.02133 | 0.856 |
| Droop slope | mV/ms/V | 2.8 | 2.335 | 4.502 |
| Release noise | uV rms | 418.8 | 362.5 | 501 |
| Sample noise | uV rms | 394.3 | 341.5 | 471.7 |

Range 0 is modelled from its measured points, given in the following table as C_eff (pF) and
V_start less vcm (mV) at each current.

| Current (uA) | tt C_eff | tt V_start | ss_cold C_eff | ss_cold V_start | ff_hot C_eff | ff_hot V_start |
|---|---|---|---|---|---|---|
| -3.5 | 40.16 | -6.903 | 45.2 | -0.3582 | 35.52 | -11.24 |
| -2 | 39.99 | -4.559 | 45.02 | -0.3367 | 35.45 | -6.866 |
| -0.5 | 40.01 | -1.274 | 44.72 | -0.3131 | 35.5 | -1.921 |
| 0.5 | 40.06 | 1.059 | 44.9 | 0.374 | 35.51 | 1.336 |
| 2 | 40.09 | 4.665 | 45 | 1.768 | 35.53 | 6.27 |
| 3.5 | 40.1 | 8.468 | 45.01 | 3.718 | 35.54 | 11.34 |
<!-- end of model parameters -->

The model is compared with the transistors on the held values of every
signal and zero frame at 100 nA (row model_agree, at most 3 mV), and the
frame sequence of both must be the same (project row model_frames). The
resolution on range 5 is defined as three standard deviations of single
readings at 100 pA on range 5, taken over 24 settled readings of the model
with its noise. A step of that size moves the mean reading by three
standard deviations of one reading. The noise terms are sized from the
range 2 estimate of the noise bench, so the figure leaves out the OTA's
flicker noise over the 20 ms of a range 5 frame and is an estimate.

## 7 Records on the model

### 7.1 Transfer

`make transfer` runs the model from rst_n at about ten currents a decade
from 100 pA to 4 uA, both signs, plus points 3 % above the full scale of
ranges 1 to 5, at tt, ss_cold and ff_hot. At each point the readings flagged
settled give the reading error without the model's noise, and the spread of
single readings with it. doc/transfer.md lists every point, with the worst
error and every point that misses 3 % or gives no settled reading.

![Transfer on the model](transfer.png)

On `make transfer` of revision a8fa2d7, the worst reading error without
noise is 0.32 % at tt, 0.96 % at ss_cold and 0.43 % at ff_hot. The only
misses are the points at +-3.98 uA at ff_hot, beyond that corner's full
scale. With the model's noise, the spread of single readings is largest
just above each range boundary, where the chosen range swings an eighth of
the window: up to 3.2 % at 501 nA on range 0 and 3.1 % at 64 nA on range
1. Averaging readings reduces it as the square root of their number.

### 7.2 Ramp

`make ramp` runs the model at tt along a staircase from 1 uA down to 100 pA
and back, 20 steps a decade, at both signs, once with the model's noise and
once without it. doc/ramp.md gives the summary and build/records/ holds
every reading with the range chosen.

![Ramp on the model](ramp.png)

On `make ramp` of revision 35098e7, the model without noise reads every
settled reading within 0.93 % and uses every range at both signs. With its
noise, 11 of 475 settled readings at positive current and 14 of 477 at
negative current lie more than 3 % from the input, all of them within a
few steps above a range boundary, where single readings spread most.

## 8 Step response

The step bench drives the electrode with 250 nA, 45.54 nA and 250 nA. The
plot shows the current, out and vheld, and the range of the held value at
tt, from the transistors with every block extracted (the tt record of the
CI run of e7b9804, drawn by `python3 -m cruvet.plot step`; `make step` draws
the same from its own run).

![Step bench at tt](step_tt.png)

## 9 Layout and controller

Every analog block is drawn, each by a gdstk script of its own in
layout/, and every figure of section 5 comes from their extracted
netlists. The blocks' areas, the bounding box of each drawn cell, are
given in the following table (`signoff run` of each block's configuration in the CI run of e7b9804).

| Block | Area (um2) | Share |
|---|---|---|
| integrator | 115811 | 54.6 % |
| keeper | 32777.8 | 15.4 % |
| vcm_gen | 29554.5 | 13.9 % |
| refgen | 16079.2 | 7.6 % |
| drivers | 7699.12 | 3.6 % |
| bias | 5232.36 | 2.5 % |
| comp_lo | 1979.74 | 0.9 % |
| comp_hi | 1723.12 | 0.8 % |
| sample_hold | 1348.49 | 0.6 % |
| Sum | 212205 | 100 % |

The wires between the blocks are not drawn yet, and the macro's floorplan
is not assembled, so the sum is the blocks' own area and not the macro's.

![Integrator layout](layout_integrator.png)

The controller is synthesised and routed on sky130hd by the stock
OpenROAD flow (`make flow`, bench flow of the CI run of 2092099). It takes 552 cells,
tap cells included, on 8763 um2 of core. Routing, DRC, antenna and
electrical checks report no violation. With a 5 % derate the worst setup
slack is 189.0 ns at the slow corner (ss, -40 C, 1.60 V) and the worst hold
slack 0.19 ns at the fast corner (ff, -40 C, 1.95 V). The picture below is
from the flow run committed with revision 05638f3, before pd was made to reset to 1.

![Routed controller](controller_routed.png)
