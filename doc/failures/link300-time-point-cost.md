# Cost of a time point in the link decks

The falling-edge links and the CI budget of about 100 CPU minutes called for a cheaper link run.
The link300 transistor deck at tt, PE 15 and DLY 3, as `model/link300.py` writes it, was run by
hand with `ngspice -b` and `rusage all`, on the shared machine while a clean-clone CI run and other
simulations were running, so its seconds are about twice those of a quiet machine. The deck has
4,315 equations, 503 PSP devices, about 250 kit resistors and 808 capacitors of the extracted
array.

| Run | Accepted points | Rejected points | Newton iterations | CPU s | Eye | Core current |
|---|---|---|---|---|---|---|
| as in CI, truncation tolerance 1 | 18,085 | 7,560 | 82,684 | 760 | 71.520% | 3.1826 mA |
| abstol 100 pA | 18,099 | 7,567 | 78,967 | 765 | 71.519% | 3.1826 mA |
| reltol 1e-4 with tolerance 10, the same truncation bound | 18,085 | 7,579 | 87,031 | 665 | 71.519% | 3.1826 mA |
| tolerance 1 to 4.65 us, 3 in the data | 12,460 | 4,978 | 59,595 | 526 | 71.368% | 3.1835 mA |
| tolerance 1 to 4.65 us, 7 in the data | 8,789 | 3,317 | 43,265 | 396 | 71.220% | 3.1834 mA |
| tolerance 7 throughout | stopped | | | | | |
| KLU in place of Sparse 1.3 | stopped | | | | | |

Every run read a settled one level of 8.225 mA and a zero level of 1.0036 mA in the longest run of
zeros, 0.40% above the 0.9996 mA that the output drew in the 100 ns before the data started.

Matrix load took 80% of the time and factoring 12%. A perf profile of the first 0.8 us gave 54% to
the PSP model's evaluation and its math library calls, 34% to ngspice itself, and 2% to the kit's
resistor model. A point costs 4.6 Newton iterations, and the simulator rejected about 30% of the
steps it tried, 45% in the data, on the truncation error and not on Newton's convergence, since a
tenfold tighter reltol left the points and rejections where they were.

The truncation tolerance is what sets the cost in the data, but the eye moved with it, 0.15 points
at 3 and 0.30 points at 7, while the core current and the settled levels stayed within 0.03%. The
gear integration damps the ring of the pad, bond wire and LED junction more at longer steps, which
is damping that silicon lacks, so link300 keeps the tolerance of 1 for its eye. A tolerance of 7
throughout stopped with a time step too small at 1.1115 us in the LED's diode during the trim, as
in the note "Trim bench stopped in the LED diode". KLU found no operating point, every node came
out as NaN in the first iteration. abstol and reltol changed nothing that counts.

Before the data, half of the points fall within 5 ns of a clock edge. The 1 ns edges of CLK are
breakpoints, after which ngspice restarts at a tenth of the previous step and doubles it about
ten times, so every edge costs 13 to 19 points of the whole driver while the rest of the circuit
is at rest. CLK loads only the search's bridge, but a clock source without breakpoints would leave
the bridge to see each edge only at the next point, up to 100 ns late, so the edges were kept.

The compliance deck spends about 2,000 iterations of dynamic gmin stepping on each of its four
operating points. Source stepping alone (`.option noopiter gminsteps=0`) found the same points in
about 400 iterations at tt and fast, to within 2e-5 of each current, but failed at the slow corner
and fell back to a transient operating point that took three minutes, so the deck was left as it
is.

The falling-edge link takes its cost from these figures. A first version compared two PRBS7 periods
of the same bits in one run, FALL low then FALL high, 296 bits in all. Run at tt on the circuits of
that time with both periods at FALL low (the deck by hand, before the pins existed), it took 33,816
points, 1.87 times the link, and its two periods gave core currents within 0.00001 mA, zero levels
within 0.001% and eyes of 71.520% and 71.554%. A version that ran the trim at a tolerance of 1 and
the data at 7, by `stop` and `resume`, stopped with "Too many iterations without convergence" at
the start of the data at PE 13 and DLY 3, although the same split had run through at PE 15.
link300_fall therefore runs the link300 deck once at its FALL high pick, one PRBS7 period, and the
comparison of FALL high with FALL low moved to `benches/fall_current.sp`, which holds OUT at 1.0 V
and runs the data path and the output path without the trim search. At tt on the extracted array,
`signoff sim signoff/led_driver.toml link300_fall --corner tt` took 1241 CPU s for the whole command
with 21,620 time points in its transistor link, and `signoff sim signoff/led_driver.toml
fall_current --corner tt` took 392 s.
