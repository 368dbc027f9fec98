# One reading too many between upward tries

The first controller checked the back-off counter before counting it down,
so after a failed try it completed five readings on the lower range before
the next try, one more than BACKOFF. On the step this delays the return to
range 2 after the current falls by one reading (76 us at 45.54 nA).

The reading that empties the counter is now followed by the try, which gives
at most one try per BACKOFF + 1 readings. The Icarus testbench checks the
spacing on range 1, on range 2 and with cds low.
