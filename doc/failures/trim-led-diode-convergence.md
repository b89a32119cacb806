# Trim bench stopped in the LED diode

After the search gained its confirmation cycle, mismatch sample 9 of the trim bench at the typical
corner stopped with "timestep too small" at 2.439 us, naming the LED's diode, 11 ns before a clock
edge and with every node of the driver at rest. The same deck with a 10 ns maximum step stopped in
the typical run without mismatch instead, so the failure follows the sequence of steps rather than
any event in the circuit.

The deck was run by hand up to the failure and then with one option changed at a time. itl4 = 50,
chgtol = 1e-16 and reltol = 1e-4 with vntol = 1e-7 still stopped there; trap integration and
abstol = 1e-10 (100 pA, from the default 1 pA) both ran through. The diode carries 1 mA at about
1.8 V with no series resistance of its own, so its current tolerance was nine decades below its
current. The trim bench now sets abstol = 1e-10, which is five decades below the 10 uA reference,
the smallest current that it reads. `signoff sim signoff/led_driver.toml trim --samples 10 -j 6`
then met every row at the three corners and over the ten samples, from -0.746% to 0.638% after
trim.

The crossing of the slow process with bcs passives, -20 C, VDD 1.32 V and VDDH 3.6 V still stops in
the same diode at 3.674 us with abstol = 1e-10, and also with abstol = 1e-9 and with itl4 = 100 and
reltol = 2e-3 added. Trap integration with abstol = 1e-10 carried that deck through, run by hand,
to a zero level 0.066% from 1 mA. The same options in the trim bench then stopped four of its
sixteen runs (fast, slow at VDD 1.32 V and VDDH 3.0 V, and two mismatch samples at tt), so the bench
keeps gear integration and the crossing stays listed.

A last attempt gave the LED's diode 1 mOhm of series resistance of its own, which moves its Newton
limiting to an internal node. Both the crossing deck and mismatch sample 9 with the default abstol
still stopped, at exactly the same instants (3.67364 us and 2.43923 us). The failure therefore does
not follow the diode's own equations, although ngspice names the diode, and the cause is still not
traced. The 1 mOhm was taken out again.

The truncation tolerance of 7 that link50 sets (xtrtol) carried mismatch sample 9 through even with
the default abstol, in 2,018 time points, but stopped the crossing deck at 0.326 us, again naming
the diode. The failure moves with the tolerances rather than going away, so the trim bench keeps
the default truncation tolerance and the abstol above.

With the zero cell's steering pair drawn into the extracted array, the run at the slow corner with
VDD 1.32 V and VDDH 3.0 V stopped in the same diode at 3.596 us during the search, while the
schematic array ran through it (0.284% after trim). A truncation tolerance of 7 stopped at the
same instant. An rshunt of 1 Tohm on every node carried the deck through at code 20 in 3,024 time
points, and the trim bench now sets it. `signoff sim signoff/led_driver.toml trim -j 2` on the
extracted array then met every row in all sixteen runs: -0.027%, 0.777% and 0.965% after trim at
tt, slow and fast, 0.284% to 0.983% at VDD 1.32 V and VDDH 3.0 V, and -0.921% to 0.851% over the
ten samples at tt. The shunts carry 1 pA per volt, seven decades below the smallest current that
the bench reads.

After the out_bias changes of the 50 Mb/s speed, link50 at the slow corner stopped in the same
diode at 2.971 us, on the extracted and on the schematic array alike, and late_vddh at the slow
corner stopped at 8.087 us on the extracted array, both during the search. With the IT bias
diode XNV back at its former length, link50 ran through in 7,694 time points, so the failure
follows the sequence of steps again rather than a change of the circuit. The failing decks were
run by hand with one option added at a time:

| Option | link50, slow | late_vddh, slow |
|---|---|---|
| minbreak = 1e-12 | stopped at 2.971 us on the schematic array | not run |
| reltol = 1e-4 | stopped at its first time point | not run |
| gmin = 1e-11 | through on the schematic array, stopped at 0.222 us on the extracted one | stopped at 8.087 us |
| rshunt = 1e12 | stopped at 0.222 us | through, 4,461 points |
| abstol = 1e-10 | through, 7,509 points | through, 4,438 points |

Every bench of the driver now runs with abstol = 1e-10, set once in the configuration's spice
options, which the trim bench had set for itself before.

The first clean-clone run of `.ci/run` with the array drawn for the 48-finger steering switches
(commit 1af6659) stopped twice in the same diode: the trim bench in mismatch sample 4 at tt with a
time step too small at 3.581 us, and the dip bench at the slow corner in its operating point, after
gmin stepping and source stepping had failed. The two decks of that run were run again by hand with
one option changed at a time:

| Deck | Option | Result |
|---|---|---|
| dip, slow | abstol back to 1 pA | operating point failed |
| dip, slow | rshunt = 1e12 | through, 4,468 points |
| dip, slow | gmin = 1e-11 | through, 4,475 points |
| trim, tt sample 4 | abstol back to 1 pA, shunts of 1 Tohm | through, 2,913 points |
| trim, tt sample 4 | shunts of 100 Gohm | through, 2,920 points |
| trim, tt sample 4 | abstol 1 nA | through, 2,892 points |

Every change carried its deck through, which shows how near the edge the diode's iteration sits
in these decks rather than a cure. The dip bench now shunts every node with 1 Tohm as the trim bench
did, and the trim bench's shunts are 100 Gohm, 10 pA per volt, six decades below the 10 uA that it
reads.

With the array's tap strip along its top edge, which adds 12 fF from OUT to PGND in the extracted
netlist, the clean-clone run of `.ci/run` at commit 2c8171f stopped link50 at the slow corner in the
same diode at 1.588 us, during the search, after its time step had grown to 16 ns while every node
settled. Its deck, run by hand with one option at a time, still stopped at the same instant with
itl4 = 50 and with maxord = 2, so more Newton iterations do not rescue the step, and stopped earlier
with rshunt = 1e12 (0.592 us) and with vntol = 1e-5 (0.220 us). It ran through with gmin = 1e-11,
with cshunt = 1e-17, with abstol = 1e-9 and with time steps of at most 10 ns (7,559 points).

The 10 ns cap went into link50 first (commit 5af11cc), and its clean-clone run then stopped link50 at
tt in the same diode at 2.789 us, again during the search. With the cap, cshunt = 1e-17 stopped tt at
the same instant and the slow corner at 0.224 us. Without the cap, gmin = 1e-11 and abstol = 1e-9
each carried link50 through at tt, slow and fast and the link at MAIN 4 that link50_pick runs at tt,
run by hand from that run's decks on the extracted array: 8,039, 7,430, 8,321 and 7,363 points with abstol = 1e-9, and core
currents of 0.846, 0.774, 0.954 and 0.839 mA, equal to four digits with either option. link50 now
sets abstol = 1e-9, 1 nA, four decades below the 10 uA reference, and has no step cap. `signoff sim
signoff/led_driver.toml link50 --corner tt` on the extracted array then ran through in 8,039
points with a 99.968% eye margin and 0.846 mA of core current, and the clean-clone run of 09084f5
met every link50 row at the three corners. As before,
every change carried its deck through or stopped it at another instant, so the cause is still not
traced.
