# Eye margin at 300 Mb/s

The specification asks for a 300 Mb/s eye of at least 65% at every corner. The design aims for 68%
at the best pair of pre-emphasis (PE) and window delay (DLY) codes at each corner, a margin over
the specification. Every run on this page is link300 at main code 12 on the extracted output array
with the other blocks as schematics, unless it says otherwise, and you can repeat it with the
command given.

Every eye on this page was read before the correction that the design failure note "Eye measured
against a step read at a moving edge" describes, and reads up to about one point higher than the
eye measurement does now. The sign-off now runs the link at the codes that the behavioural model
picks, and the datasheet's results page gives those eyes.

## What closed the eye at the fast corner

The unit switch of the output array turns on and off at a gate of 0.55 to 0.7 V at every corner.
The first predriver lifted each switch gate with an nmos follower to about VDD - Vth and then took
it on with a weak pmos. At the fast corner the follower alone passed the switching level, so the
current turned on early, while at the slow corner the weak pmos had to take the gate the rest of
the way. The falling edge came from a weak nmos and crossed the level at nearly the same time at
every corner. The ones of the output current were therefore wider than the bits at the fast corner
and narrower at the slow corner.

| Corner | Main current width against the bit | Output current edges, rise and fall |
|---|---|---|
| fast | 435 ps wider | 113 ps, 316 ps |
| tt | 165 ps wider | 241 ps, 275 ps |
| slow | 315 ps narrower | 390 ps, 299 ps |

The widths come from a test deck of the whole driver with the trim code fixed and PE code 0 (not a
sign-off bench), the edges from the bias_lines bench on the previous predriver (`signoff sim
signoff/led_driver.toml bias_lines --corner tt,slow,fast -j 3`). With the follower, the best eye at
the fast corner was 66.6% at DLY 3 and PE 13 on the schematic, from the code sweep.

## Attempt 1: weak devices from both rails

The follower was removed. The slew stage of each group is now a weak pmos of about three times the
old width (l = 0.5 um) and a weak nmos of about twice the old width (l = 1 um), so both edges start
from the rails and cross the switching level at rates that move together over the corners. The
inverters ahead of the slew stages are 2.4 times wider, so that the groups still switch together.
On the same test deck the main current came out 10 ps narrower than the bits at the fast corner,
113 ps narrower at tt and 265 ps narrower at the slow corner.

| Run | Corner | DLY | PE | Eye | Time points |
|---|---|---|---|---|---|
| before, from the output array page | tt | 3 | 13 | 69.6% | 15,353 |
| 1 | tt | 3 | 13 | 73.0% | 16,914 |
| 1 | slow | 3 | 13 | 69.8% | 14,692 |
| 1 | fast | 3 | 13 | 67.6% | 16,022 |

These runs were made before the inverters ahead of the slew stages were resized (`signoff sim
signoff/led_driver.toml link300 --corner tt,slow,fast -j 3`). With the final sizes, the fast corner
was swept over the delay code (`signoff sim signoff/led_driver.toml link300 --corner fast --at
dly_code=2,3,4 -j 3`).

| Corner | DLY 2 | DLY 3 | DLY 4 |
|---|---|---|---|
| fast, PE 13 | 64.6% | 67.8% | 70.6% |

The fast corner reached 68% at DLY 4, so no second attempt was made.

## Result

The final predriver gives the following 300 Mb/s eyes. Each run took 7 to 10 minutes, three at a
time on the shared machine, against 8.1 minutes and 15,353 time points for the typical run before
the change.

```
signoff sim signoff/led_driver.toml link300 --corner tt,slow,fast -j 3
signoff sim signoff/led_driver.toml link300 --corner fast --at dly_code=4 --at pe_code=12,14,15 -j 3
```

| Corner | DLY | PE | Eye | Bits wrong | Core current | Time points | Run time |
|---|---|---|---|---|---|---|---|
| tt | 3 | 13 | 73.1% | 0 | 3.18 mA | 17,683 | 475 s |
| slow | 3 | 13 | 69.6% | 0 | 2.99 mA | 15,617 | 427 s |
| fast | 3 | 13 | 67.8% | 0 | 3.45 mA | 17,718 | 496 s |
| fast | 4 | 12 | 69.3% | 0 | 3.44 mA | 18,193 | 560 s |
| fast | 4 | 13 | 70.6% | 0 | 3.45 mA | 18,281 | 500 s |
| fast | 4 | 14 | 71.7% | 0 | 3.45 mA | 18,480 | 575 s |
| fast | 4 | 15 | 71.2% | 0 | 3.46 mA | 18,416 | 562 s |

Every corner keeps at least 65% at DLY 3 and PE 13, and each has a pair above 68%. The slow corner
has not been swept again, and the fast corner only over DLY at PE 13 and over PE at DLY 4, so the
best pairs may lie elsewhere. At the fast corner's best pair the lowest ones are the single ones
after a run of zeros, at 0.98 of the settled step, and the highest zeros follow a 01 pattern at
0.28.

The output current edges are now faster, and the window on the output current is shorter at the
typical and fast corners, as the window's units now also turn on later than with the follower. The
bias_lines bench (`signoff sim signoff/led_driver.toml bias_lines --corner tt,slow,fast -j 3`)
gives these figures, against the same bench on the previous predriver.

| Figure | tt | slow | fast | Before, tt, slow, fast |
|---|---|---|---|---|
| Output current rise, 20 to 80% | 102 ps | 135 ps | 92 ps | 241, 390, 113 ps |
| Output current fall, 80 to 20% | 136 ps | 155 ps | 151 ps | 275, 299, 316 ps |
| Window gates against main gates | 50 ps | 58 ps | 34 ps | 41, 94, 22 ps |
| Window on the output current | 1.62 ns | 2.47 ns | 1.25 ns | 1.83, 2.43, 1.56 ns |
| Window current change with history | 0.52% | 0.41% | 0.83% | 0.60, 0.73, 0.37% |
| Main current change one bit after an edge | 0.07% | 0.12% | 0.19% | 0.09, 0.17, 0.19% |
| Main current change with the window on | 0.58% | 1.84% | 0.63% | 0.80, 1.47, 0.87% |
| Time points | 8,154 | 7,389 | 8,164 | 7,412, 6,997, 7,490 |
| Run time | 209 s | 193 s | 290 s | 173, 162, 178 s |

The predriver bench (`signoff sim signoff/led_driver.toml predriver --corner tt,slow,fast -j 3`)
gives a group skew of 20 ps at tt, 36 ps at the slow corner and 19 ps at the fast corner, switch
gate edges of 440 to 660 ps, and a predriver current at 300 Mb/s of 0.18, 0.15 and 0.21 mA. Each
run took 9 to 10 s. The pulse generator is unchanged, and its bench (`signoff sim
signoff/led_driver.toml pulse_gen --corner tt,slow,fast --samples 0 -j 3`, 48 to 49 s a run) gives
a window of 1.64 ns at DLY 3 at tt, 2.42 ns at the slow corner and 1.25 ns at the fast corner, as
before.

The 50 Mb/s link (`signoff sim signoff/led_driver.toml link50 --corner tt,slow,fast -j 3`) keeps
its eye, 99.96% at tt, 99.98% at the slow corner and 99.96% at the fast corner, with core currents
of 1.44, 1.36 and 1.57 mA. Its run at the fast corner has become much slower, though. It took 796 s
in that run and 886 s when repeated alone, against 222 s on the previous predriver, while its time
points only rose from 7,556 to 8,548. The tt and slow runs took 198 s and 190 s. The cause has not
been found yet.

## Edge rate

The faster edges miss the driver's own edge rows, which ask for 200 to 300 ps at tt. A version
with every slew device twice as long gave 187 ps rising and 261 ps falling at tt, but the
pre-emphasis current then no longer settled within the window (9.1% change with history at the
fast corner) and the window gates lagged the main gates by 121 ps at the slow corner, so it was
not kept. Both edge rows are on the list of rows not met.
