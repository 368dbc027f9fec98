# Ramp on the real-number model

Made by `make ramp` on revision 35098e7 with the model parameters in model/params/tt.params, once with the model's
seeded noise and once without it. Every valid reading of the noisy run is listed in
build/records/ramp_*.csv. A reading is counted as settled when both of its frames are
flagged settled, and a miss is a settled reading more than 3 % from the input.

| Sign | Readings | Settled | Worst settled error (%) | Misses | Worst without noise (%) | Misses without noise | Ranges used |
|---|---|---|---|---|---|---|---|
| positive | 480 | 475 | 4.404 | 11 | 0.905 | 0 | 0, 1, 2, 3, 4, 5 |
| negative | 482 | 477 | 4.814 | 14 | 0.926 | 0 | 0, 1, 2, 3, 4, 5 |
