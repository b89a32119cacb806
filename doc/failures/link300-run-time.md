# Link runs over their CPU budget

The first cut's link300 took 18 to 23 CPU minutes a run and link50 16 to 18. A link300 run at the
typical corner on the schematic (`signoff sim signoff/led_driver.toml link300 --corner tt`) took
42,700 time points, 40,000 of them in the 0.87 us of data, and
about 300 points after every data edge against 14 in a bit without one. The output current switched
in about 60 ps and rang the pad, the bond wire, the LED junction and the array's own drain capacitance
for about 3.5 ns, so the simulator held steps near 8 ps, and two whole PRBS7 periods were simulated to
judge the second one.

The link benches now judge one PRBS7 period after a preamble of 18 bits at 300 Mb/s and 16 bits at
50 Mb/s from the same running sequence, and the predriver sets output current edges of about 230 ps
at tt, which leaves about 180 points after each data edge. The same link300 run now takes 15,342
time points and 6.9 CPU minutes, run three at a time on a shared machine.
The predriver later moved to output current edges of about 100 to 150 ps, so that ones and zeros
keep their width over the corners, and the same run then took 17,683 time points (the eye margin
page gives each run).
