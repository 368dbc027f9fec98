# Reference switch charge followed through the frame

## Failure

The first held reference sampled vcm onto C_ref (15 pF) through a copy of
the reset T-switch (S1 W = 12 um). At each release S1's channel left about
9 fC on vref: vref jumped by +0.61 mV and vcm by +0.88 mV (benches/vref.sp,
tt, schematic). The loop follows vref through the frame, so out moved by
x(1 + C_we/C_f), about x25 on range 1, and settled for about 15 mV over
several cycles. The range 1 zero frame, two cycles long, sampled that
settling: the step bench at tt read 2.49 % (error_abs_mv 1.13 mV) against
0.32 % (0.48 mV) before the reference was held (`signoff sim
signoff/cruvet.toml step --corner tt`, extracted core).

## Cause

The T-switch's size suits the reset switch, which carries the electrode's
current and must settle we within the reset. The reference switch carries no
current: it only needs to follow vcm, which moves over milliseconds, within
the five reset cycles. Its channel charge, not its resistance, sets what it
does to a reading. Its middle node and its return were both vcm, so S2 and
S3 only tied the middle node to vcm and added their own switching charge to
vcm.

## Fix

The reference switch is S1 alone, 0.84/0.35 low-Vt PMOS with its n-well on
vcm, so while open its channel and drain junction still see only
vref - vcm. A 0.42/0.35 dummy with source and drain on vref, gated in
antiphase, takes back the half of the channel charge and the overlap kick
that land on vref. The tracking time constant on a copy of C_ref is
0.22 us at tt, against five 1 us reset cycles. benches/vref.sp at tt
(schematic): vref jump at the release 2.6 uV, vref move from release to
sample 1.6 uV (range 2) and 0.3 uV (range 1), vcm kick 43.5 uV.
The step bench at tt then reads 0.3037 % with error_abs_mv 0.4555 mV
(`signoff sim signoff/cruvet.toml step --corner tt --samples 0`, extracted
core).

On the extracted core, with C_ref of 30 pF (signoff/integrator.toml, row
vref_hold, CI run of 2092099), the wiring from the phases to vref leaves
the dummy's balance at a vref jump of 11.6 to 16.1 uV at the release and a
vcm kick of about 118 uV; vref then moves by at most 4.0 uV from release
to sample with vcm moved by 1 mV in mid-frame (limit 10 uV). The step at
tt reads 0.317 % in that run.
