# Model eye against the model's time step

The model's runs take a point every 20 ps, because their output step caps the internal step. Each
300 Mb/s run takes 26,614 points and each 50 Mb/s run 150,440, and the whole sweep of one corner
1.7, 1.7 and 2.3 million points in its three decks. The same model, fitted at tt in the link300
run of a clean-clone CI run, was run with a longer largest step, on the same stimulus and
measurement as the sweep.

| Codes | 20 ps, as before | 100 ps | 500 ps |
|---|---|---|---|
| 300 Mb/s, PE 15, DLY 3 | 72.979% | 72.349% | 70.721% |
| 300 Mb/s, PE 13, DLY 3 | 71.582% | 71.442% | 69.446% |
| 300 Mb/s, PE 9, DLY 5 | 73.257% | 72.769% | 70.693% |
| 300 Mb/s, FALL high, PE 13, DLY 4, FDLY 5 | 80.479% | 79.958% | 78.323% |
| 50 Mb/s, MAIN 4 | 99.960% | 99.959% | 99.960% |
| 50 Mb/s, MAIN 12 | 99.963% | 99.962% | 99.953% |

At 300 Mb/s the eye fell by up to 0.6 points at 100 ps, which would move the picks, so those runs
keep the 20 ps step. At 50 Mb/s a bit lasts six times longer and the eye moved by 0.001 points at
100 ps with a fifth of the points (30,656 against 150,440 at MAIN 1), so the 50 Mb/s runs now step
at most 100 ps. The FALL high runs of that table took stand-in falling windows of 0.4 to 1.1 bits,
because no pulse_gen run prints them yet.
