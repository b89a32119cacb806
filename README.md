# Red-LED uplink driver

The driver is hard IP for the optical uplink of an implantable neural recording chip on IHP SG13G2.
It sinks current through an external red LED whose anode sits on the 3.3 V rail. A trimmed 1 mA
zero level keeps the LED conducting, a main segment of 0.6 mA units sets the one level, and a
pre-emphasis segment of 0.5 mA units adds current for about half a bit after every rising edge.
That overdrive lets an LED whose own response ends near 70 MHz carry 300 Mb/s. A 50 Mb/s
low-power speed runs without pre-emphasis. At enable, a successive-approximation search trims the
zero level against a 10 uA reference and then powers its comparator down.

```
 DP,DN -> rx_cml --D--> pulse_gen --DM,WIN--> predriver --MG[3:0],PG[3:0]--> output_array --> OUT -> LED -> 3.3 V
                                                                              ^ VCAS,VCZ,NBM,NBP   ZS | ^ ZG
 bias_gen -> 10 uA sinks          out_bias <-- IT (trim current copy) --------+                       |  |
 trim_sar -TRIM[4:0],HALF-> trim_dac --VT--> zero_amp --ZG---------------------------------------------+--+
     ^ CMP, VDDH_OK                              ^ ZS
     +-------- comparator <-- ZS against IREF x 20 kohm (rsil, 100 units of the zero cell's 200 ohm)
```

## Quick start

```
make eye     # builds everything and runs the 300 Mb/s link at the typical corner, writing doc/eye_300.png
make test    # unit tests of the measurement code and the LED bench model
make layout  # draws the output array into build/gds/output_array.gds
```

`make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs.

## Results

Every figure below comes from `signoff run signoff/led_driver.toml`, the run that CI makes, on
the schematic netlists (it was made before the output array was drawn) with estimated decoupling and bench parasitics. The
link benches run at the nominal codes MAIN 12, PE 13 and DLY 3, because the model that picks the
codes for each corner is not built yet.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Eye at 300 Mb/s | at least 65% | 71.0% | 63.8% | 63.5% | missed at slow and fast, pending |
| Bits wrong at 300 Mb/s | 0 | 0 | 0 | 0 | met |
| Core current at 300 Mb/s | at most 7 mA | 0.92 mA | | | met |
| Eye at 50 Mb/s, pre-emphasis off | at least 90% | 99.98% | 99.98% | 99.97% | met |
| Core current at 50 Mb/s | at most 2.5 mA (1.5 mA stretch) | 0.43 mA | | | met, stretch met |
| Zero level after trim | within 4% | 0.02% | 0.83% | 1.02% | met |
| Zero level after trim, 10 mismatch samples at tt | within 4% | -0.50% to 1.04% | | | met |
| Zero level before trim (printed) | none | 0.03% | -11.8% | 17.8% | printed |
| Zero level before trim, 10 mismatch samples at tt | none | -6.0% to 7.4% | | | printed |
| Enable to zero level within 2% | at most 5 us | 4.06 us | 4.16 us | 3.96 us | met |
| One-level change from 1.0 V to 0.6 V output | at most 5% | | 0.37% | | met |
| Regulator phase margin, OUT at 0.6 V and 2.0 V | at least 55 deg | 88.7, 89.6 deg | 90.8, 91.5 deg | 86.3, 87.6 deg | met |
| Bias start-up to 95% | at most 2 us | 0.24 us | 0.33 us | 0.23 us | met |
| Model against transistor eye | within 5 points | | | | model not built, pending |
| Trim logic bench, reset test, slack and routing | | | | | not built, pending |

The eye diagram of the typical run is `doc/eye_300.png`, written by `make eye`. The planted
fault (the comparator's inputs swapped) is caught by the zero-level row. In a run of the trim
bench on a patched copy at the typical corner its error reached 30%.

## Drawn output array

`make layout` draws the output array into `build/gds/output_array.gds`. The script
`layout/output_array.py` makes each of the kit's PCells (SG13_dev nmos, nmosHV and rsil) once
through KLayout, reads them back with gdstk, and places and wires them for this array alone. The
array is 189.5 um by 204.0 um (38,658 um2, from `signoff run signoff/output_array.toml`). Its
picture is `doc/output_array_layout.png`, written by `make layout_png`.

The units sit in slots of 15.6 um by 30 um, nine columns by four rows, inside a ring of 30 dummy
units tied to PGND. Main and pre-emphasis groups alternate so that every binary group has its
centroid at the centre of the array, which the script prints as it runs. Each LSB unit is drawn as
two half units at opposite corners of the centre, joined on Metal4.

| Row | Columns -4 to 4 |
|---|---|
| 1.5 | P3 M3 P2 M1 (M0, P0 halves) P1 P2 M3 P3 |
| 0.5 | M3 P3 M2 (centre) M2 P3 M3 |
| -0.5 | M3 P3 M2 (centre) M2 P3 M3 |
| -1.5 | P3 M3 P2 P1 (P0, M0 halves) M1 P2 M3 P3 |

The three by two slots at the centre hold both mirror references and the zero cell, each split
into parts that are placed point-symmetric about the centre, so that their centroids also fall
at the centre. The main reference (1.5 units) is drawn as two stacks of three quarters of a unit,
the pre-emphasis reference (2 units) as four half units like those of the LSB groups, and the
zero cell as two halves. Every part keeps the units' finger widths and device heights, and its
neighbours are units, other parts or the resistor's dummy strips, so the references need no
dummies of their own. The inner nodes of the parts are joined on Metal3 in each row and on
Metal4 between the rows, so LVS sees the schematic's stacks. The 200 ohm rsil unit and its two
dummy strips stand in a column at the middle that spans both rows.

| Centre row | Left to right |
|---|---|
| 0.5 | pre-emphasis half unit, main part, rsil column, zero half, pre-emphasis half unit |
| -0.5 | pre-emphasis half unit, zero half, rsil column, main part, pre-emphasis half unit |

Each slot has a 3 um Metal4 strap for OUT and one for PGND, joined by 10 um Metal5 trunks along
the top and bottom edges. The kit allows 2 mA/um on Metal2 to Metal5, so the trunks carry the full
18.2 mA. The gate and mirror lines run on Metal3 tracks only as far as the last unit of each group,
with a PGND track between the mirror lines and the gate lines.

The reference currents enter on their own Metal5 feeds, which run from the left edge over PGND
bands and drop on Metal4 stubs to the drains of every reference part. Each feed meets its mirror
tracks at one place only, the drains of one part, which are joined to that part's gate. No DC
therefore flows in the tracks, and every unit gate sits at the reference's own gate voltage. Had
each row's 0.44 mA come in along its 0.24 um Metal3 track, the kit's 0.103 ohm per square would
have put about 17 mV between the connector and the centre (an estimate by hand), which at gm/ID 11
moves the unit current by about a fifth. Every path of the reference currents, the zero cell's 1 mA
and their returns stays within the kit's limits at 105 C (1 mA/um on Metal1, 2 mA/um on Metal2 to
Metal5, 0.4 mA a via).

| Path | Current | Drawn |
|---|---|---|
| Reference feed, Metal5 | 0.88 mA (NBM), 0.97 mA (NBP) | 1 um wide |
| Stub to the drains, Metal4 | up to 0.49 mA | 0.8 um wide, four Via3 at each drain pad and four Via4 at the feed |
| Drain strap of a part, Metal2 | up to 0.44 mA | 0.36 um wide, two Via2 to the stub's pad |
| Return of a part to PGND | up to 0.44 mA | the units' tap strip, bands and straps, drawn for 0.6 mA |
| Zero half to the resistor (ZS), Metal2 and Metal4 | 0.5 mA from each half | 0.6 um wide, two Via2 and two Via3 at each step |
| Both ends of the resistor | 1 mA | three Via1 each |

| Port | Metal | Place |
|---|---|---|
| OUT | Metal5 | top trunk |
| PGND | Metal5 | bottom trunk |
| NBM, NBP | Metal5 | left ends of the reference feeds |
| MG0 to MG3, PG0 to PG3, VCAS, VCZ, ZG, ZS | Metal2 | connectors at the left edge, labelled at their lower ends |

`signoff run signoff/output_array.toml` checks the drawn array on its own at the driver's three
corners. Its one row is the one-level change from a 1.0 V to a 0.6 V output at the slow corner,
from the bench `benches/output_array_compliance.sp`, which feeds the array alone through bench
impedances and simulates Magic's extracted netlist. The bench feeds each reference from VDD
through the Norton equivalent of out_bias's cascoded copy (881 uA into NBM and 973 uA into NBP in
that run). The figures below come from `signoff run signoff/output_array.toml -j 2`, which ended
with SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, kit deck in KLayout | no violation |
| LVS, Magic and netgen | 99 devices and 16 ports match |
| Wiring capacitance, Magic | 2554 fF in all, 54 to 134 fF on each gate line, 670 fF on OUT |
| Mirror line coupling to all gate lines, Magic | 2.0 fF (NBM), 3.5 fF (NBP) |
| One-level change, slow corner, extracted array alone | 0.421% (at most 5%) |
| Planted fault, one pre-emphasis unit drawn as a main unit | caught by LVS |

Magic's netlist holds every finger and dummy as its own device (2325 in all), which made the trim
bench five times slower than the schematic. `make pex` therefore merges its parallel fingers and
drops the devices shorted to one net, keeping every wiring capacitor, and `signoff/led_driver.toml`
takes the array from that netlist through its `extracted` key. The runs below compare it with the
schematic with `signoff sim signoff/led_driver.toml BENCH --corner CORNER -j 1`, the compliance and
trim benches with `--samples 0`, two runs at a time on the shared machine. Each time is that of
the nominal run.

| Bench, corner | Extracted array | Schematic |
|---|---|---|
| compliance, slow | 0.358%, 26 s | 0.358%, 27 s |
| trim, tt | zero level 0.017%, settled in 4.158 us, 2934 points, 106 s | zero level 0.017%, settled in 4.158 us, 2928 points, 91 s |
| link300, tt | eye 69.61%, one level 8.224 mA, core current 3.153 mA, 15353 points, 488 s | eye 69.80%, one level 8.224 mA, core current 3.145 mA, 15451 points, 477 s |

The compliance figures agree to every printed digit because the extraction adds only capacitance.
With the extracted array the 300 Mb/s eye closes by 0.18 points at the typical corner. The link
benches have not been run with it at the slow and fast corners, nor link50 at any corner.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus Verilog bridge (`ivlng`), Icarus Verilog
13, GNU make, Python 3 with venv, KLayout with the kit's PCells, the IHP SG13G2 kit under
`PDK_ROOT`, and `signoff`, the project's sign-off command, which runs Magic and netgen for the drawn
array. Python packages (numpy, pytest, matplotlib, gdstk) are installed from PyPI into `build/venv`
by the Makefile. `signoff run signoff/led_driver.toml` judges every row of the
specification at the typical, slow and fast corners and with mismatch samples. Its last line is the
verdict, and only SIGNOFF PASS is signed off. Rows that are not met yet, and parts of the
specification that are not built yet, are listed with their reasons in `signoff/pending`, which CI
prints.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written ngspice subcircuit for each block, and the top `led_driver` |
| `rtl/` | the trim search in SystemVerilog |
| `benches/` | ngspice testbenches, the LED bench model and the shared test fixture |
| `measure/` | the eye, settling and compliance measurements and the raw-file reader |
| `sizing/` | gm/ID and delay table sweeps that the device sizes come from |
| `layout/` | the output array's layout script, its PCell helper, picture script and netlist reduction |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, their input cases and the planted faults |
| `doc/` | the design review, notes on design failures and plots |

## Blocks

| Block | Function |
|---|---|
| bias_gen | weak-inversion constant-gm reference with an rsil resistor and start-up, six 10 uA sinks |
| rx_cml | NMOS-input CML receiver with rppd loads and a CMOS converter, tail cut to a quarter at 50 Mb/s |
| pulse_gen | three current-starved stages tuned by DLY[2:0], window WIN = D and not(delayed D), matched path DM |
| predriver | MG[i] = DM and MAIN[i] and READY, PG[i] = WIN and PE[i] and READY, buffers scaled to each group |
| output_array | 15 main and 15 pre-emphasis cascoded units, the zero cell with its 200 ohm rsil resistor, the two mirror references |
| out_bias | VCAS, VCZ, VDDH_OK and the mirrors of the trim current copy into the unit references |
| trim_dac | 5-bit current DAC with a half-step cell into a 20 kohm rsil resistor, and the copy IT |
| zero_amp | two-stage Miller op-amp with PMOS input that forces ZS to VT |
| comparator | continuous-time comparator with PMOS input and its 20 kohm reference resistor |
| trim_sar | the search, co-simulated in ngspice through d_cosim with Icarus, driving the analog inputs through kit buffers |

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.08 to 1.32 V, and ground |
| VDDH | supply | 3.0 to 3.6 V, for the cascode bias only |
| PGND | ground | return of the output stage, zero cell and reference resistors |
| OUT | analog | LED cathode, 0.6 to 2.4 V in use |
| DP, DN | input | complementary full-swing 1.2 V CMOS data |
| EN | input | high enables, each rising edge restarts bias and trim, low until VDD is valid |
| CLK | input | 10 MHz trim clock |
| SPEED | input | 1 for 300 Mb/s, 0 for the 50 Mb/s low-power speed |
| MAIN[3:0] | input | main code, 0.6 mA a step, nominal 12 |
| PE[3:0] | input | pre-emphasis code, 0.5 mA a step, nominal 13 |
| DLY[2:0] | input | window delay code, 0 is the shortest window |
| IREF | input | 10 uA reference current, needed from EN until READY |
| READY | output | trim done, data path released |
| LIMIT | output | the search ended at code 0 or 31 |
| TRIM[4:0] | output | trim code found |

EN must stay low until VDD is valid, which the chip's power-on reset ensures.

## Continuous integration

`.ci/run` checks the tools, builds the Python environment, the co-simulated search and the PRBS7
stimulus, runs the unit tests, sweeps the sizing tables beside the sign-off, runs `signoff run` on
each configuration in `signoff/`, prints the run time of every bench run and then
`signoff/pending`. It fails on SIGNOFF FAIL, on a failed test and on a failed sweep.

A run on a clean clone with an empty HOME took 1446 s of wall time on 8 cores, and ended with
SIGNOFF OPEN: every row not met is on the pending list. The benches run in parallel, one thread
each. Their run times in that run were as follows (each is close to its CPU time, because no run
shares a core).

| Bench | Runs | Seconds per run |
|---|---|---|
| link300 | tt, slow, fast | 1167, 1091, 1371 |
| link50 | tt, slow, fast | 964, 992, 1074 |
| trim | tt, slow, fast and 10 mismatch samples | 66 to 116 |
| compliance | slow | 18 |
| stability | 3 corners at 0.6 V and 2.0 V | 9 to 15 |
| startup | tt, slow, fast | 1 to 2 |

The link benches exceed their planned CPU budgets (15 and 8 minutes). A time point of the whole
driver costs about 10 ms in the kit's PSP models (profiled on the trim bench), and the first link300
run at the typical corner took 39,000 time points. An earlier whole run of the same benches used 143 minutes of CPU, so a
machine with 2 cores should need a little over an hour. That estimate has not been run.
