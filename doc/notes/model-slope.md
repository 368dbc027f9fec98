# Model aborted a range 2 try one cycle late at ff_hot

The first model bench took C_eff from the slope between k = 2 and k = 5 of
5-cycle frames at +-250 nA. At ff_hot the model's range 2 try at 100 nA then
aborted one cycle after the transistor macro's, and every later frame of the
model started one cycle late. The bench matched frames by start time, so it
counted eight frames as missing (row model_frames), although every held
value agreed within 0.59 mV.

A run of the analog part on fixed phases with 24-cycle frames at +-100 nA
showed the cause. The model's out drifted from the transistors' by 1.6 mV
over 23 cycles at both signs, which is a slope 0.3 % too shallow. Between
k = 2 and k = 5 the OTA is still settling from the step of its output
current at the release, and that part of the ramp is slower than the rest.
At the strobe 23.5 cycles after the release, out stood 0.5 mV above the
lower trip point in the model and 0.7 mV below it in the fixed-phase run.

The channel run now adds 20-cycle frames at +-100 nA, and C_eff, V_start and
R_start come from one least-squares fit over every sample of the 5 pF
frames. C_eff at ff_hot moved from 4.454 pF to 4.442 pF. The bench also
compares the frames of the two records in order, and counts a difference of
range or kind, so that a frame a cycle apart is compared with its
counterpart. It prints the largest difference of start time as
start_shift_us. At ff_hot the sequences now agree and start within 0.025 us
(`signoff sim signoff/cruvet.toml model --corner ff_hot`).

A trip point that falls within the model's error of a strobe can still move
an abort by a cycle. The held values are compared in order for that reason,
and model_frames counts only frames whose range or kind differ.
