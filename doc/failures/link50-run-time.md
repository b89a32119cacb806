# Link at 50 Mb/s over its CPU budget

`signoff sim signoff/led_driver.toml link50 --corner tt --schematic` took 14,790 time points and
7.6 CPU minutes, against a budget of 6. About 160 points followed every data edge. Unlike link300,
the output ring was not what held the step. The pad, bond wire and LED junction rang for under a
nanosecond, and most points fell 1 to 2 ns after the input edge, where the receiver's converter,
the matched data path of the pulse generator and the predriver switch one gate after another. A
test deck of the driver without the search, with the last predriver stage five times weaker, cut
the points after an edge by only 6%, so the predriver was left as it is.

The points were doubled by the simulator. ngspice lowers the truncation tolerance from 7 to 1 for
the whole deck once an XSPICE device is present, whatever `.option trtol` says, and the
co-simulated search is one. The same test deck took 1055 points on its own, 1953 with the search
in it and 1962 with one of the search's bridges alone. The link decks now set `xtrtol`, which
ngspice takes in place of the lowered value, and link50 uses the default of 7.

| Run at tt, schematic | Time points | Time | Eye | Core current |
|---|---|---|---|---|
| link50, tolerance 1, before | 14,790 | 7.6 CPU minutes | 99.953% | 1.441 mA |
| link50, tolerance 7, same circuit | 7,288 | 4.8 CPU minutes | 99.962% | 1.441 mA |
| link50, tolerance 7, present out_bias | 7,333 | 238 s, three runs at a time | 99.966% | 1.440 mA |
| link300, tolerance 1, before | 15,451 | 8.2 CPU minutes | 69.80% | 3.145 mA |
| link300, tolerance 1, present out_bias | 15,549 | 438 s, three runs at a time | 69.76% | 3.140 mA |

link300 keeps a tolerance of 1.
