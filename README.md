# Red-LED uplink driver

The driver is hard IP for the optical uplink of an implantable neural recording chip on IHP SG13G2.
It sinks current through an external red LED whose anode sits on the 3.3 V rail. A trimmed 1 mA
zero level keeps the LED conducting, a main segment of 0.6 mA units sets the one level, and a
pre-emphasis segment of 0.5 mA units adds current for about half a bit after every rising edge.
That overdrive lets an LED whose own response ends near 70 MHz carry 300 Mb/s. A 50 Mb/s
low-power speed runs without pre-emphasis. At enable, a successive-approximation search trims the
zero level against a 10 uA reference and then powers its comparator down.

```
 DP,DN -> rx_cml --D--> pulse_gen --DM,WIN,FWIN--> predriver --MG[3:0],PG[3:0],ZO,ZD--> output_array --> OUT -> LED -> 3.3 V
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
make sar_bench sar_reset sar_flow  # the trim search's testbench, reset test and OpenROAD flow
make datasheet RUN=build/signoff/led_driver  # the datasheet's plots and results page from a whole sign-off run
```

`make signoff` runs the whole sign-off, and `bash .ci/run` is what CI runs. The project needs
`signoff`, the project's sign-off command, and only its last line SIGNOFF PASS is signed off.

## Results

Every figure below comes from the release run `signoff run signoff/led_driver.toml --release` at
commit 392710c. The last run of `.ci/run` on a clean clone with an empty HOME gave the same
figures (see Continuous integration). The output array is its extracted netlist in every
bench that holds it (link300, link50, trim, compliance, stability and the others built on the
driver), and the other blocks are their schematic netlists. The link at 300 Mb/s runs at the PE and
DLY codes that the behavioural model picks at each corner, and the link at 50 Mb/s at MAIN 12.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Eye at 300 Mb/s, at the model's codes | at least 65% (72% stretch) | 71.5% | 72.7% | 71.1% | met, stretch met at slow |
| Bits wrong at 300 Mb/s | 0 | 0 | 0 | 0 | met |
| Core current at 300 Mb/s | at most 7 mA | 3.18 mA | | | met |
| Model against transistor eye at 300 Mb/s | within 5 points | 1.46 pp | 0.53 pp | 1.83 pp | met at tt, the others printed |
| Eye at 50 Mb/s, pre-emphasis off | at least 90% | 99.97% | 99.98% | 99.96% | met |
| Core current at 50 Mb/s | at most 2.5 mA (1.5 mA stretch) | 1.44 mA | | | met, stretch met |
| Zero level after trim | within 4% | 0.03% | 0.83% | 1.02% | met |
| Zero level after trim, VDD 1.32 V and VDDH 3.0 V | within 4% | 1.03% | 0.33% | 1.03% | met |
| Zero level after trim, 10 mismatch samples at tt | within 4% | -0.75% to 0.64% | | | met |
| Zero level before trim (printed) | none | 0.04% | -11.7% | 17.8% | printed |
| Enable to zero level within 2% | at most 5 us | 4.26 us | 4.36 us | 4.26 us | met |
| One-level change from 1.0 V to 0.6 V output | at most 5% | | 0.36% | | met |
| The same at full codes with the trim at its top, 18.9 mA | at most 5% | | 0.23% | | met |
| Regulator phase margin, OUT at 0.6 V and 2.0 V | at least 55 deg | 90.5, 90.7 deg | 92.3, 92.5 deg | 88.6, 88.9 deg | met |
| Bias start-up to 95% | at most 2 us | 0.24 us | 0.33 us | 0.23 us | met |
| Trim search bench, reset test and routed violations | 0 each | 0, 0, 0 | | | met |
| Trim logic setup and hold slack, slow and fast Liberty, 5% derate | at least 0 | 7.41, 0.38 ns (slow) | | 8.56, 0.10 ns (fast) | met |

Since then the array was drawn again with the steering pair and the SPEED-switched main reference.
The `.ci/run` of commit 1af6659 on a clean clone, with the extracted array and the other blocks as
schematics, gave at tt, slow and fast: eye at 300 Mb/s 71.98%,
72.79% and 70.50% at PE 14, 14, 13 and DLY 3, 1, 5 with no bit wrong, model error 1.18, 0.48 and
2.22 pp; core current 3.18 mA at 300 Mb/s and 0.846 mA at 50 Mb/s; eye at 50 Mb/s 99.97%, 99.98%
and 99.95%; zero level after trim -0.03%, 0.78% and 0.96%; one-level change 0.41% and 0.30% at full
codes at slow; regulator phase margin 88.4 to 92.3 deg; main current at code 12 7.16 mA and
pre-emphasis current at code 13 6.50 mA at tt. The falling-edge mode's rows are in the section
Falling-edge mode below.

The project's own rows hold the statements of the specification that no locked row checks, and the
cases of the design review. The main figures, from the same run:

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Main current at code 12, OUT at 1.0 V | 7.2 mA within 3% | 7.20 mA | | | met |
| Main unit current, transistors and fitted model | 0.6 mA within 3% | 0.600, 0.600 mA | | | met |
| Pre-emphasis current at code 13, window open | 6.5 mA within 3% | 6.47 mA | | | met |
| Pre-emphasis unit current, transistors and fitted model | 0.5 mA within 3% | 0.498, 0.498 mA | | | met |
| Window at DLY 3 | about half a bit, 1.5 to 1.83 ns | 1.65 ns | | | met |
| Window at the DLY code that the model picks (pulse_gen testbench, ideal 10 uA bias) | 1.5 to 1.83 ns | 1.65 ns (PE 15, DLY 3) | 1.65 ns (PE 14, DLY 1) | 1.74 ns (PE 13, DLY 5) | met |
| Main current one bit after a rising edge | within 1% of settled | 0.07% | 0.12% | 0.19% | met |
| Window current against its history | within 1% | 0.54% | 0.64% | 0.10% | met, 0.66% at fast with VDDH 3.0 V |
| VCAS follower phase margin | at least 55 deg | 102 deg | 102 deg | 102 deg | met |
| Trim code after the slow VDDH ramp, against a normal start | equal | equal | equal | equal | met |
| Code and zero level after a VDDH dip with IREF gone | unchanged | unchanged | unchanged | unchanged | met |
| VDDH arriving 5 us after EN, zero level | within 4% | 0.03% | 0.83% | 1.02% | met |
| hv devices with EN low, VDDH 3.6 V, 85 C | at most 3.0 V | 2.62 V | | 2.51 V | met |
| hv devices in use from 0.8 us after EN, VDDH 3.6 V | at most 3.0 V | 2.62 V | 2.84 V | 2.55 V | met |
| hv devices at the rising edge of EN, VDDH 3.6 V | at most 3.0 V | 3.22 V | 3.35 V | 3.09 V | missed, out of reach after three attempts |
| Output current rise and fall, 20 to 80% | 200 to 300 ps at tt | 103, 136 ps | 135, 156 ps | 93, 150 ps | missed, out of reach after three attempts |
| One-level spread, 10 mismatch samples | printed | 4.2% sigma over mean | | | printed |

The datasheet, `doc/datasheet.md`, describes the pins, the enable and trim sequence, the codes and
the behavioural model, and its results page `doc/datasheet_results.md` gives every row by corner
and view with the plots, both made from a whole sign-off run by `make datasheet`. The eye diagram
of the typical run is `doc/eye_300.png`, written by `make eye`.

Four planted faults are caught in the run above: the comparator's inputs swapped, by the
zero-level row; the pre-emphasis reference copy drawn with half its fingers, by the fitted model's
pre-emphasis unit; the trim search stepping every three cycles, by sar_bench; and, in
`signoff/output_array.toml`, a pre-emphasis unit's gate strapped to a main group line, by LVS.

Outside CI, `make crossings` runs each block's shortest bench at the crossings of the supply,
temperature and passive ranges and writes `doc/crossings.md`. `doc/eye_margin.md` records how the
fast corner reached its eye margin, with eyes read before the eye measurement was corrected (design
failure note "Eye measured against a step read at a moving edge").

## Behavioural model

`model/led_driver.va` models the whole link for OpenVAF, with tanh switching, the pre-emphasis as a
high-pass of the data with the window's time constant, the falling window as the same high-pass of
the inverted data, which takes the zero level off OUT while FALL is high, and the LED's junction
and light node. With FALL low the model gives the same waveforms as before the falling window was
added. Four command benches use it, and each fits the model itself, because benches share no
results.

| Bench | Corners in CI | Fit | Sweep and pick | Transistor run |
|---|---|---|---|---|
| link300 (`model/link300.py`) | tt, slow, fast | trim, compliance, pulse_gen and model_edges decks | every PE and DLY code at 300 Mb/s, every MAIN code at 50 Mb/s | the 300 Mb/s link at the FALL low picks |
| link300_fall (`model/link300_fall.py`) | tt, slow, fast | the same decks, with the falling windows | PE and DLY with FALL low, then FDLY, PE and DLY, then FDLY with FALL high | the 300 Mb/s link at the FALL high picks with FALL high |
| link50_pick (`model/link50.py`) | tt (slow and fast under `make crossings`) | the same decks | PE and DLY at the half-bit DLY codes, every MAIN code at 50 Mb/s | the 50 Mb/s link at the picked MAIN code |
| model_units (`model/units.py`) | tt | the compliance deck | none | none, the units are read back from the model's output current |

The FALL high link prints the eye, the bits wrong, the core current, the picked codes and the
model's eye and error. The core-current increase and the settled zero level with FALL high against
FALL low come from `benches/fall_current.sp`, which runs the data path and the output path with OUT
held at 1.0 V through two PRBS7 periods, FALL low and then FALL high, at FDLY 7. The datasheet gives
the equations, where each parameter comes from and how the codes are picked.

`signoff sim signoff/led_driver.toml link300 --corner tt` at commit 0295b0c, after the split, gave the
same figures as the CI run of b2df848: eye 71.520% at PE 15 and DLY 3, model eye 72.979%, model
error 1.459 pp, core current 3.1826 mA, MAIN 4 picked for 50 Mb/s, and a model eye at 50 Mb/s of
99.959% against 99.960% before the 50 Mb/s model runs took a 100 ps step. The zero level in the
longest run of zeros lay 0.403% above the level just before the data. `signoff sim
signoff/led_driver.toml model_units --corner tt` gave model units of 0.6000 mA and 0.4976 mA, and
0.2598 mA for the pre-emphasis unit on a copy with the fault `tests/faults/out_bias_pe_copy_half.patch`
applied.

With the steering pair drawn (commit 4b6acfc and after), single benches at tt on the extracted
array gave these figures:

| Command | Figures |
|---|---|
| `signoff sim signoff/led_driver.toml link300_fall --corner tt` | eye 80.483% with FALL high, no bit wrong, at PE 6, DLY 7 and FDLY 7 (falling window 2.844 ns); model eye 81.215%, 0.733 pp apart; core current 3.484 mA; zero level in the longest run of zeros 0.367% above the idle level; 21,620 time points, 1241 CPU s for the whole command |
| `signoff sim signoff/led_driver.toml fall_current --corner tt` | core current 0.334 mA higher with FALL high, settled zero level -0.043% against FALL low, 392 CPU s |
| `signoff sim signoff/led_driver.toml link50_pick --corner tt` | MAIN 4 picked, eye 99.934% with no bit wrong, model 0.025 pp apart, mean LED current 2.209 mA, 624 CPU s |

## Falling-edge mode

With FALL and SPEED high, after READY, the driver takes the zero level off OUT for a falling window
after each falling edge of the data, so the LED current falls toward zero and the light decays
toward dark at the LED's own rate. A second delay line in pulse_gen repeats the rising line's three
starved stages and capacitor units on a 10 uA sink of its own, takes the inverted data and gives
FWIN, whose length FDLY[2:0] sets as DLY[2:0] sets WIN's. Inside FWIN the predriver moves the zero
cell's drain from its switch to OUT to its switch to a dump on VDD, so the cell keeps its current
and zero_amp keeps its loop closed. With FALL low the falling line and its sink are off, FWIN stays
low and the zero cell stays on OUT, as the specification has it. Every row of the specification and
every other row of the project runs with FALL low.

| Device | Kind | Size | Connects |
|---|---|---|---|
| XZSO | sg13_lv_nmos | w 144 um, l 0.13 um, 48 fingers | zero cell drain ZM to ZXO, gate ZO |
| XZSD | sg13_lv_nmos | w 144 um, l 0.13 um, 48 fingers | ZM to ZXD, gate ZD |
| XZCO | sg13_hv_nmos | w 160 um, l 0.45 um, 16 fingers | ZXO to OUT, gate VCZ |
| XZCD | sg13_hv_nmos | w 160 um, l 0.45 um, 16 fingers | ZXD to VDD, gate VCZ |

Each switch gate is a NAND of the request and the other gate, so a swap makes before it breaks.
The request passes through a copy of the unit switch drivers' slew stage, so the zero current leaves
OUT while the main units turn off. VCZ is where it was before the switches came in, because raising
it lifted the switch's source with it and its resistance rose.

The figures below come from the whole sign-off of `.ci/run` on a clean clone of commit 1af6659
with an empty HOME, on the extracted array with the steering pair drawn and the other blocks as
schematics. The zero_steer bench holds OUT at 1.0 V through the bond wire and pad, runs FDLY code 5
and reads falling edges after eight ones, a single one and a burst. fall_current runs the data path
and the output path with OUT held at 1.0 V through two PRBS7 periods, FALL low and then high, at
FDLY 7. link300_fall fits the model, picks PE, DLY and FDLY with FALL high and runs the transistor
link there. That run ended with SIGNOFF FAIL only because two runs stopped in the LED diode (a trim
mismatch sample and the dip bench at slow), which commit c9c157e addressed; no row below depends on
them.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| Eye at 300 Mb/s with FALL high, at the model's FALL high codes | at least 76% (78% stretch) | 80.48% | 81.52% | 76.44% | met, stretch met at tt and slow |
| Bits wrong with FALL high | 0 | 0 | 0 | 0 | met |
| Model against transistor eye with FALL high | within 3 pp | 0.73 pp | 2.02 pp | 1.65 pp | met |
| Picked PE, DLY, FDLY with FALL high (falling window) | printed | 6, 7, 7 (2.84 ns) | 8, 3, 7 (4.08 ns) | 13, 5, 7 (2.24 ns) | printed |
| Core current with FALL high, at the pick | printed | 3.48 mA | 3.39 mA | 3.72 mA | printed |
| Core current with FALL high over FALL low, FDLY 7 | at most 0.5 mA | 0.334 mA | 0.367 mA | 0.311 mA | met |
| Settled zero level with FALL high against FALL low | within 0.5% | -0.043% | -0.036% | -0.040% | met |
| Zero level in the longest run of zeros against idle, FALL high link | printed | 0.37% | 0.67% | 0.39% | printed |
| Falling window at FDLY 0 | at most 1.67 ns | 0.843 ns | 1.286 ns | 0.624 ns | met |
| Falling window at FDLY 7 | at least 1.67 ns | 2.844 ns | 4.082 ns | 2.236 ns | met |
| Falling window at FDLY 0 and 7, 10 mismatch samples at tt | at most and at least 1.67 ns | 0.780 to 0.872 ns, 2.586 to 2.961 ns | | | met |
| FWIN with FALL low, and with SPEED low | at most 0.1 V | 1.9, 2.2 mV | 1.4, 1.5 mV | 2.5, 2.6 mV | met |
| ZS one bit after a falling window | within 1% | 0.05% | 0.07% | 0.20% | met |
| Zero current leaving OUT against the main units' fall | -100 to 100 ps | -41 ps | 185 ps | -115 ps | missed at slow and fast, on the pending list |
| Overlap of the switch gates | at least 0 | 88 ps | 142 ps | 64 ps | met |
| Zero current left on OUT in the window | at most 2% | 0.36% | -0.06% | 0.93% | met |
| Dump current in the window | at least 95% | 98.7% | 98.9% | 98.5% | met |
| Switch to OUT, and to the dump, -20 C | at most 30 ohm | | 17.6, 17.8 ohm | | met |
| The same at 85 C | at most 30 ohm | | 25.9, 26.2 ohm | | met |

The steering skew met its bound on the schematic array (-15, 68 and -80 ps) but not on the drawn
one: the three attempts under `doc/failures/attempts/steer_skew_1.md` to `steer_skew_3.md` show
that the zero request's path spreads about 330 ps over the corners against the main path's 80 ps, so
the row stays in `signoff/pending` until a request that tracks the main path is built. The FALL
high eye meets its rows at every corner with it.

The planted fault `tests/faults/predriver_steer_on_win.patch` feeds the steering gate with WIN in
place of FWIN, and the row zero_switch_dump catches it in the sign-off's fault run (619 ohm for the
dump switch at the slow corner when it was first applied by hand).

## Drawn output array

The output array is the drawn core. `make layout` draws it common-centroid with a ring of dummy
units into `build/gds/output_array.gds`, `signoff run signoff/output_array.toml` checks its DRC,
LVS and one row on the array alone, and every bench of the driver simulates its extracted
netlist. `make latchup` checks that every part of its N+Activ lies within the kit's 20 um of a
substrate tie (rule LU.b, which the kit's deck checks shape by shape only), and `make test` runs
it. `doc/output_array.md` describes the floorplan, the straps and the checks, and
`doc/output_array_layout.png` shows it.

## 50 Mb/s speed

With SPEED low, SPH turns off one unit of the main mirror reference's one and a half, and out_bias
cuts that reference's current to a third, so the half unit left runs at the units' density and
every main unit keeps 0.6 mA. A bit lasts six times longer at 50 Mb/s while the mirror line's
time constant grows only three times. `benches/compliance_low_speed.sp` runs the trim search in
its own control section, so each corner is judged at the code that the trim would find there,
and `benches/bias_lines_50.sp` reads the main current one bit after a rising edge at 50 Mb/s,
after a long run of zeros and after a single zero. The design failure note "Main current at 50
Mb/s across the corners" explains what it took to hold the main current at every corner.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Core current at 50 Mb/s | at most 1.0 mA | 0.846 mA (1.442 mA before) | | |
| Eye at 50 Mb/s, pre-emphasis off, MAIN 12 | at least 97% | 99.97% | 99.98% | 99.95% |
| Main current at code 12, SPEED low, after the search | 7.2 mA within 3% | 7.160 mA | 7.106 mA | 7.385 mA |
| Main current one bit after a rising edge at 50 Mb/s | within 1% of settled | 0.047% | 0.042% | 0.038% |
| Eye at 50 Mb/s at the model's MAIN code (MAIN 4) | at least 90% | 99.93%, no bit wrong | | |
| Model's error at that code, and mean LED current | printed | 0.025 pp, 2.21 mA | | |

All of these come from the `.ci/run` of commit 1af6659 on the extracted array; the core current
before the change is from `signoff sim signoff/led_driver.toml link50 --corner tt --schematic` at
commit 192bc24. link50_pick runs at slow and fast only under `make crossings`, which has not been
run again since the falling-edge mode (see Continuous integration).

## Trim logic

The search is checked in Icarus and laid out with the kit's stock OpenROAD flow, as three
command benches of `signoff/led_driver.toml`. The search confirms for one cycle after its last
decision and restarts if a headroom condition fell before its last comparator sample, as the
design failure note "Trim search completed on a compressed zero cell" explains. READY rises 43
clock cycles after both headroom flags are high. In the trim bench, with EN rising at 0.2 us and a
10 MHz clock, it rises at 4.45 us at tt and fast and at 4.55 us at the slow corner, and the link
benches start their data at 4.7 us.

`make sar_bench` runs the search around a behavioural comparator, which compares the zero cell's
current (the untrimmed factor times the DAC gain of 0.75 plus 1.77% a code step and the half step)
with the reference and answers 250 ns after each change. The zero cell loses its current whenever
either headroom condition is low. The bench sweeps every code 0 to 31 in eight points a step and
six targets beyond the ends, cycles EN from every cycle of the search, drops VDDH_OK and OUT_OK
from every quarter cycle before READY, lets VDDH arrive late or never, and drops the conditions
after READY with the reference gone. Every READY must come with a code within half a step of the
target, LIMIT exactly at code 0 or 31, and a code held until the next EN cycle.

`make sar_reset` powers the search up 100 times from unknown flop states and 100 times from
random ones, with EN undefined at first and the inputs undefined while EN is low, and cycles EN
three times in each. Icarus has no random start state of its own, so the test writes every
register once before the logic runs. An output sample that holds an unknown or undriven bit,
while EN is low or after it rises, counts as a failure.

`make sar_flow` runs `flow/sar_flow.sh`, which takes the RTL through the flow on two cores into
`build/flow`, counts the DRC violations after detailed routing and the antenna checker's last
violations, and times the routed netlist with its extracted parasitics in OpenSTA, one Liberty
corner at a time, against `flow/constraint.sdc`. The constraints give a 100 ns clock, a 5% derate,
the comparator's settling before its sample, a 10 ns budget for every output and the timing of
EN's release at the asynchronous clears. The two headroom conditions enter two-flop synchronisers
and are the only untimed paths.

| Row | Limit | Figure | Run time |
|---|---|---|---|
| sar_bench, failed checks | 0 | 0 in 1153 searches | 0.5 s |
| sar_reset, unknown outputs | 0 | 0 in 135,929 samples | 2.0 s |
| Setup slack, slow and fast Liberty, 5% derate | at least 0 | 7.41 ns, 8.56 ns | |
| Hold slack, slow and fast Liberty, 5% derate | at least 0 | 0.38 ns, 0.10 ns | |
| Routed violations | 0 | 0 | 136 s wall, 3.5 CPU minutes |

The figures come from `signoff sim signoff/led_driver.toml sar_bench sar_reset -j 2` and
`signoff sim signoff/led_driver.toml sar_flow -j 1`, not from a CI run. The flow's five rows come
from one run. The planted fault `tests/faults/sar_step_short.patch` steps the search every three
cycles, so that the comparator is sampled before it answers, and sar_bench then counts 1166
failures.

## Tools

The project needs ngspice 45 with XSPICE and its Icarus Verilog bridge (`ivlng`), OpenVAF for the
behavioural model, Icarus Verilog 13, the OpenROAD flow scripts under `FLOW_HOME` (default `/opt/orfs/flow`) with Yosys, OpenROAD and
OpenSTA (`sta`), GNU make, Python 3 with venv, KLayout with the kit's PCells, the IHP SG13G2 kit under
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
| `benches/` | ngspice testbenches, the LED bench model, the shared test fixture, and the SystemVerilog testbench and reset test of the trim search |
| `flow/` | the trim search's script through the kit's stock OpenROAD flow, with its settings, constraints and timing script |
| `measure/` | the eye, settling and compliance measurements, the raw-file reader and the datasheet's plots and results page |
| `model/` | the Verilog-A model of the link, its fit from block runs, its code sweep and the link300 command bench |
| `sizing/` | gm/ID and delay table sweeps that the device sizes come from |
| `layout/` | the output array's layout script, its PCell helper, picture script, substrate tie reach check and netlist reduction |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, their input cases and the planted faults |
| `doc/` | the datasheet, the design review, notes on design failures and plots |

## Blocks

| Block | Function |
|---|---|
| bias_gen | weak-inversion constant-gm reference with an rsil resistor and start-up, seven 10 uA sinks |
| rx_cml | NMOS-input CML receiver with rppd loads and a CMOS converter, tail cut to a quarter at 50 Mb/s |
| pulse_gen | three current-starved stages tuned by DLY[2:0], window WIN = D and not(delayed D), matched path DM, and a second line on its own sink tuned by FDLY[2:0] for the falling window FWIN = not D and not(delayed not D) |
| predriver | MG[i] = DM and MAIN[i] and READY, PG[i] = WIN and PE[i] and READY, buffers scaled to each group, and the zero cell's steering gates ZD = FWIN and READY, ZO = not ZD, make before break |
| output_array | 15 main and 15 pre-emphasis cascoded units, the zero cell with its 200 ohm rsil resistor and its steering pair to OUT and to a dump on VDD, the two mirror references, two thirds of the main one switched off by SPH at 50 Mb/s |
| out_bias | VCAS through a follower, VCZ, and the cascoded mirrors of the trim current copy into the unit references, the main one cut to a third at 50 Mb/s |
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
| FALL | input | 1 with SPEED 1 opens a falling window after each falling edge of the data, 0 is the specification's behaviour |
| FDLY[2:0] | input | falling window delay code, 0 is the shortest window |
| IREF | input | 10 uA reference current, needed from EN until READY; the trim code is then held through any supply event |
| READY | output | trim done, data path released |
| LIMIT | output | the search ended at code 0 or 31 |
| TRIM[4:0] | output | trim code found |

EN must stay low until VDD is valid, which the chip's power-on reset ensures.

## Release

Both release runs were made once, at commit 392710c, in a working copy beside the locked limits, so
that the lock was compared too.

`signoff run signoff/output_array.toml --release` ended with SIGNOFF PASS: the lock, DRC, LVS, the
extraction, its two rows and its layout fault all passed.

`signoff run signoff/led_driver.toml --release` ended with SIGNOFF OPEN. The lock and the three
planted faults passed, and 68 of the 71 row items passed. The three open items are enable_edge_vds,
output_rise and output_fall. Each is listed in `signoff/pending` and marked out of reach with three
recorded attempts, which the release bars let stand as open rather than fail. Only SIGNOFF PASS is
signed off, so the driver is not signed off while these rows stay unmet. The release run's figures
equal those of the CI run above.

## Continuous integration

`.ci/run` checks the tools, builds the Python environment, the co-simulated search, the PRBS7
stimulus and the extracted output array, runs the unit tests, sweeps the sizing tables beside the
sign-off, runs `signoff run` on each configuration in `signoff/`, prints the run time and time
points of every bench run and then `signoff/pending`. It fails on SIGNOFF FAIL, on a failed test
and on a failed sweep.

The latest run on a clean clone of commit 9642a75 with an empty HOME took 1518 s of wall time on 8
cores and 126.9 CPU minutes. It ended with SIGNOFF OPEN for the driver (the three rows not met are
the out-of-reach rows on the pending list) and SIGNOFF PASS for the output array, and every figure
of the driver equalled those of the release run above. The last run, on a clean clone of commit
10fb467, took 1668 s and 147.9 CPU minutes with the same verdicts and figures. Since 9642a75 the
commits have changed documents, the reason of one pending row and the 200 ohm source of the model's
data, which carries no current. The table below comes from the first of these two runs.
The benches run in parallel, one thread each, so each run time below is close to its CPU time.
The link300 command runs up to two simulations at a time, and its parts are timed one by one.

| Bench | Runs | Seconds per run | Time points |
|---|---|---|---|
| link300, whole command | tt, slow, fast | 555, 519, 600 | |
| link300, transistor link at the picked codes | tt, slow, fast | 379, 355, 420 | 18,085, 16,375, 18,480 |
| link300, trim, compliance, pulse_gen and model_edges decks | each corner | 27 to 67 | 4 to 15,643 |
| link300, model sweeps (64, 64 and 15 model links) | each corner | 17 to 25 | 1.7 to 2.3 million over the sweep |
| link50 | tt, slow, fast | 237, 212, 485 | 8,030, 7,422, 8,577 |
| trim | 3 corners, 2 supply pairs, 10 mismatch samples | 48 to 94 | 2,844 to 3,054 |
| ramp | tt, slow, fast | 184, 188, 226 | 12,803 to 13,016 |
| bias_lines | 3 corners and fast at VDDH 3.0 V | 143 to 171 | 7,446 to 8,233 |
| enable_high | tt, slow, fast | 98, 100, 254 | 5,524 to 5,955 |
| dip, late_vddh | 3 corners each | 69 to 81 | 4,357 to 4,475 |
| sar_flow | one run | 125 | |

The parts of link300 add up to 655, 636 and 697 seconds at tt, slow and fast, under its 15 CPU-minute
target at each corner. The sum of all bench run times was 115 minutes against 127 CPU minutes for
the whole run, so a machine with 2 cores should need a little over an hour. That estimate has not
been run.

A third clean-clone run of commit b2df848 on this machine, while other simulations shared it, took
3908 s and 259.3 CPU minutes and ended with SIGNOFF FAIL, because the transistor link of link300 at
the fast corner ran over its 20-minute limit and enable_high at the fast corner over its 30 minutes.
Every run took about twice its time in the table above. The CPU total that `.ci/run` prints follows
the load of the machine as much as the benches.

### Cost with the falling-edge mode

Every run below is a clean clone with an empty HOME on this machine (8 cores).

| Commit | Wall time | CPU total printed | Verdicts |
|---|---|---|---|
| b2df848, before the falling-edge mode, while other simulations shared the machine | 3908 s | 259.3 min | SIGNOFF FAIL, link300 and enable_high at fast over their time-outs |
| 1af6659, with the falling-edge mode, nothing else running | 3919 s | 421.2 min | SIGNOFF FAIL, one trim mismatch sample and dip at slow stopped in the LED diode; output_array SIGNOFF PASS |
| c9c157e, the same design with the LED-diode stops addressed, nothing else running | 3607 s | 386.2 min | green: SIGNOFF OPEN for the driver, every miss on the pending list; output_array SIGNOFF PASS |
| c486d38, the design of c9c157e with documents changed, nothing else running after its first minute | 3751 s | 412.6 min | green: SIGNOFF OPEN for the driver, every miss on the pending list; output_array SIGNOFF PASS |
| 2c8171f, the array with its tap strip along the top edge | 4335 s | 460.6 min | SIGNOFF FAIL for the driver, link50 at slow stopped in the LED diode; output_array SIGNOFF PASS |
| 5af11cc, link50 with a 10 ns step cap | stopped by hand after 44 min | | no verdict: link50 at tt had stopped in the LED diode |
| 09084f5, link50 at a current tolerance of 1 nA, a 13-minute link50 run beside it for its first 13 minutes | 5205 s | 526.8 min | green: SIGNOFF OPEN for the driver, every miss on the pending list; output_array SIGNOFF PASS |

On another machine of the same kind, with nothing else on it, b2df848 took 2919 s and 269.6 CPU
minutes. The largest runs of 1af6659, timed by `.ci/bench_times.py`:

| Bench | Runs | Seconds per run | Time points |
|---|---|---|---|
| link300_fall, whole command | tt, slow, fast | 1490, 1529, 1437 | |
| link300_fall, transistor link | tt, slow, fast | 1050, 1072, 1073 | 21,620, 21,699, 23,911 |
| link300, whole command | tt, slow, fast | 1338, 1264, 1330 | |
| link300, transistor link | tt, slow, fast | 957, 891, 974 | 17,566, 15,916, 17,806 |
| link50_pick, whole command | tt | 764 | |
| fall_current | tt, slow, fast | 576, 562, 617 | 15,205, 14,482, 15,913 |
| link50 | tt, slow, fast | 534, 544, 533 | 8,055, 7,448, 8,347 |
| ramp | tt, slow, fast | 506, 492, 562 | 12,829 to 13,037 |
| bias_lines | 3 corners and fast at VDDH 3.0 V | 455 to 511 | 7,372 to 8,087 |
| pulse_gen, with the FDLY sweep | tt, slow, fast | 296, 256, 238 | 24,703 to 25,560 |
| zero_steer | tt, slow, fast | 253, 224, 221 | 10,465, 10,441, 10,517 |

The CPU total is nearly four times the 100 minutes that a 2-core machine needs to finish within CI's 120
minutes, and link300, link300_fall and link50_pick each take more than 10 CPU minutes. Both are in
`signoff/pending` (keys ci_cpu_total and ci_bench_cap). A time point of the link decks costs 4.6
Newton iterations over 503 PSP devices, and neither the solver, the tolerances of Newton's
convergence, the operating-point method nor a smoother clock gave a cheaper point that kept the
figures (design failure note "Cost of a time point in the link decks"). Each link command runs its
own fit because benches share no results; the pe_copy_half fault now runs on model_units and the
window generator's mismatch samples only at the codes their rows read, which by the estimate from earlier runs
took about 30 CPU minutes out. The figures of the tables above come from the run of 1af6659; the run of c9c157e changed only
the trim and dip benches' shunts, and its trim mismatch sample 4 ended at a zero error of
-0.168%.

