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
     ^ CMP, VDDH_OK, OUT_OK                      ^ ZS
     +-------- comparator <-- ZS against IREF x 20 kohm (rsil, 100 units of the zero cell's 200 ohm)
     +-------- headroom <-- VDDH against 2.10 x VDD, OUT against 0.70 x VDD (rhigh ratios)
```

## Quick start

```
make eye     # installs the Python packages, builds everything and runs the 300 Mb/s link at the typical corner, writing doc/eye_300.png
make test    # unit tests of the measurement code, the layout scripts and the LED bench model
make layout  # draws the output array into build/gds/output_array.gds
```

`make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs. The project needs
`signoff`, the project's sign-off command, and only its last line SIGNOFF PASS is signed off.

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

The output array is the drawn core. `make layout` draws it common-centroid with a ring of dummy
units into `build/gds/output_array.gds`, `signoff run signoff/output_array.toml` checks its DRC,
LVS and one row on the array alone, and every bench of the driver simulates its extracted
netlist. `doc/output_array.md` describes the floorplan, the straps and the checks, and
`doc/output_array_layout.png` shows it.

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
| out_bias | VCAS through a follower, VCZ, and the cascoded mirrors of the trim current copy into the unit references |
| headroom | VDDH_OK and OUT_OK, resistor-ratio conditions with hysteresis that show the zero cell can regulate |
| trim_dac | 5-bit current DAC with a half-step cell into a 20 kohm rsil resistor, and the copy IT |
| zero_amp | two-stage Miller op-amp with PMOS input that forces ZS to VT |
| comparator | continuous-time comparator with PMOS input and its 20 kohm reference resistor |
| trim_sar | the search with its hold after completion, co-simulated in ngspice through d_cosim with Icarus, driving the analog inputs through kit buffers |

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDD, VSS | supply | core supply, 1.08 to 1.32 V, and ground |
| VDDH | supply | 3.0 to 3.6 V, for the cascode bias only |
| PGND | ground | return of the output stage, zero cell and reference resistors |
| OUT | analog | LED cathode, 0.6 to 2.4 V in use |
| DP, DN | input | complementary full-swing 1.2 V CMOS data |
| EN | input | high enables, each rising edge restarts bias and trim, low until VDD is valid |
| CLK | input | 10 MHz trim clock, which must run whenever EN is high |
| SPEED | input | 1 for 300 Mb/s, 0 for the 50 Mb/s low-power speed |
| MAIN[3:0] | input | main code, 0.6 mA a step, nominal 12 |
| PE[3:0] | input | pre-emphasis code, 0.5 mA a step, nominal 13 |
| DLY[2:0] | input | window delay code, 0 is the shortest window |
| IREF | input | 10 uA reference current, needed from EN until READY; the trim code is then held through any supply event |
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
