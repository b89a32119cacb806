# Red-LED uplink driver datasheet

The driver sinks current from OUT through an external red LED whose anode is on the 3.3 V rail. A
zero level of 1 mA keeps the LED conducting between ones, a main segment of 0.6 mA units sets the
one level, and a pre-emphasis segment of 0.5 mA units adds current for about half a bit after every
rising edge of the data. That overdrive lets an LED whose own response ends near 70 MHz carry
300 Mb/s. A low-power speed carries 50 Mb/s without pre-emphasis. At enable, a successive-approximation
search trims the zero level against the 10 uA reference on IREF, holds the code it found and
powers its comparator down. The main and pre-emphasis units follow the same trim, because their
mirrors take a copy of the trim current.

The figures of the sign-off are given on the generated results page, `doc/datasheet_results.md`,
and the plots below. This page gives how you connect and operate the driver.

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDD, VSS | supply | core supply and ground |
| VDDH | supply | cascode bias supply, the same rail as the LED anode outside the IP |
| PGND | ground | return of the output stage, the zero cell and the reference resistors |
| OUT | analog | LED cathode |
| DP, DN | input | complementary full-swing CMOS data |
| EN | input | high enables the driver, and each rising edge restarts bias and trim |
| CLK | input | trim clock |
| SPEED | input | 1 selects 300 Mb/s, 0 the 50 Mb/s low-power speed |
| MAIN[3:0] | input | main code |
| PE[3:0] | input | pre-emphasis code |
| DLY[2:0] | input | window delay code |
| FALL | input | 1 takes the zero level off OUT for a falling window after each falling edge at 300 Mb/s, 0 keeps the specification's behaviour |
| FDLY[2:0] | input | falling window delay code |
| IREF | input | reference current for the trim |
| READY | output | trim done and data path released |
| LIMIT | output | the search ended at code 0 or 31 |
| TRIM[4:0] | output | trim code found |

## Operating conditions

| Quantity | Range |
|---|---|
| VDD | 1.08 to 1.32 V |
| VDDH | 3.0 to 3.6 V |
| Temperature | -20 to 85 C |
| OUT in use | 0.6 to 2.4 V |
| Current into OUT | 1 mA to about 18.2 mA nominal, at full codes with the trim at its top |
| IREF | 10 uA, sunk from the pin |
| CLK | 10 MHz |
| DP, DN | complementary 0 to VDD levels |

Every hv device must keep its terminal voltages within the kit's hv limits, which holds while OUT
stays below 2.4 V. Note that the sign-off finds one exception at the rising edge of EN, listed under
the rows not met below.

The testbenches drive DP and DN through 200 ohm with 100 ps edges at 300 Mb/s and 500 ps edges at
50 Mb/s, CLK through 1 kohm with 1 ns edges, and the supplies through 1 nH and 0.2 ohm. OUT reaches
the LED through 1 pF of pad and 1 nH of bond wire. Drive the pins of your chip no worse than that,
because no weaker source has been simulated.

## Enable and trim

Hold EN low until VDD is valid. The chip's power-on reset ensures this, and the driver relies on it
because its search flip-flops would otherwise start at random. With EN low, every bias is off, the
cascode gates VCAS and VCZ are held at 0 V, the search is in reset, and OUT and both supplies draw
leakage only. VDDH can arrive before or after EN and can ramp slowly.

Once you raise EN, you must keep CLK running for as long as EN is high, because the search, the
filters of the headroom flags and the hold after the search are all clocked. Without CLK, READY
never rises and OUT stays at the zero level. IREF must flow from the rising edge of EN until READY
rises. After that, the code is held and IREF can be removed.

The search waits for the headroom condition, which shows that the zero cell can carry its current
in regulation. It combines two flags of the headroom block, which compare resistor ratios with VDD
and so need no reference of their own: VDDH_OK (VDDH above about 2.1 times VDD) and OUT_OK (OUT above
about 0.7 times VDD while the data path is held at the zero level). Each flag passes two
synchronising flip-flops and must then hold for four CLK cycles before the search sees it. The
search then waits 16 cycles for the bias, VCAS, the trim voltage and the comparator to settle, and
takes five steps of four cycles each. After the last decision the search confirms for one cycle,
the half-step cell is switched on, the comparator is powered down and READY rises.

| Event | CLK cycles |
|---|---|
| Both flags high to the filtered headroom condition | 6 |
| Headroom condition to the first trial code | 16 |
| Five search steps | 20 |
| Confirmation after the last decision | 1 |
| Both flags high to READY | 43 |

At 10 MHz, READY therefore rises about 4.3 us after both flags are high, or after EN when the
supplies are already up. In the trim testbench of the whole run that the results page comes from,
EN rises at 0.2 us and READY at 4.45 us at the typical and fast corners and at 4.55 us at the slow
corner, one CLK cycle later. The results page gives the time from EN until
the zero level has settled at every corner.

If the headroom condition falls before the search has finished, or either flag fell before the last
comparator sample, the search starts again from the wait. A search that ends at code 0 or 31 also
waits out the filter's time before it counts, because a zero cell without headroom drives the code
to an end of its range.

After a completed search, the code is held whatever the supplies do, and only a new rising edge of
EN starts another search. READY follows the filtered VDDH flag, so it falls if VDDH drops out and
rises again when VDDH returns, with the same code. The flag's hysteresis exceeds the rail step that
the LED's own load makes through 15 ohm, so READY falls once and does not chatter. Until READY
rises, and while it is low, the data path holds OUT at the zero level.

LIMIT is asserted when a completed search ended at code 0 or 31. It means that the trim ran out of
range, which happens when IREF is missing or far from its nominal value. The zero level is then not
trimmed, and you should treat the link as faulty.

Set SPEED and the codes before you send data. No testbench changes them while data flows, so the
behaviour of the link across such a change has not been simulated.

## Codes

The codes are static CMOS inputs. The currents below are the design's nominal values after trim
with OUT at 1.0 V. The pre-emphasis current flows only inside the window that follows each rising
edge of the data, on top of the one level.

| Code | MAIN current (mA) | One level (mA) | PE current (mA) |
|---|---|---|---|
| 0 | 0 | 1.0 | 0 |
| 1 | 0.6 | 1.6 | 0.5 |
| 2 | 1.2 | 2.2 | 1.0 |
| 3 | 1.8 | 2.8 | 1.5 |
| 4 | 2.4 | 3.4 | 2.0 |
| 5 | 3.0 | 4.0 | 2.5 |
| 6 | 3.6 | 4.6 | 3.0 |
| 7 | 4.2 | 5.2 | 3.5 |
| 8 | 4.8 | 5.8 | 4.0 |
| 9 | 5.4 | 6.4 | 4.5 |
| 10 | 6.0 | 7.0 | 5.0 |
| 11 | 6.6 | 7.6 | 5.5 |
| 12 | 7.2 | 8.2 | 6.0 |
| 13 | 7.8 | 8.8 | 6.5 |
| 14 | 8.4 | 9.4 | 7.0 |
| 15 | 9.0 | 10.0 | 7.5 |

The nominal codes are MAIN 12 and PE 13. The measured unit and segment currents are rows of the
results page.

DLY sets the length of the pre-emphasis window, and code 0 gives the shortest window. The window
should last about half a bit at 300 Mb/s, where the overdrive brings the light to its settled one
level. Because the delay line is current-starved, its delay moves with the process corner, so each
corner needs its own code. Code 3 holds the window near half a bit at the typical corner. The window
at every code and corner, with an ideal 10 uA bias, is tabulated at the end of the results page and
drawn in the window plot below.

The behavioural model described below picks the PE and DLY codes for 300 Mb/s at each corner, and
the sign-off runs the transistors at the codes it picked. The eye against PE and DLY is nearly flat
along a ridge where the window's charge, PE times the window, stays constant, so a longer window
with a weaker PE code serves about as well as the nominal pair.

| SPEED | Data rate | Receiver | Pulse generator and window | Pre-emphasis reference |
|---|---|---|---|---|
| 1 | 300 Mb/s | full tail current | running | on |
| 0 | 50 Mb/s | tail current cut to a quarter | off, window held low | off |

At SPEED 0 the PE code has no effect.

## Falling-edge mode

With FALL high and SPEED high, after READY, the zero cell's current leaves OUT for a falling window
after each falling edge of the data, so the light falls toward dark at the LED's own time constant
instead of toward the zero level. A second delay line in the pulse generator, of the same stages as
the first and on its own sink of the same bias generator, delays the inverted data; the falling
window is FWIN = not D and not (delayed not D), and FDLY[2:0] sets its length as DLY[2:0] sets the
rising window's. In the window, a make-before-break pair of lv switches under the zero cell's hv
cascodes steers the cell's current from OUT to a dump on VDD, so the cell keeps its current and its
regulation and the zero level returns within a bit. FALL low keeps the specification's behaviour,
and every locked row runs with FALL low. With SPEED low the second line is held and FWIN stays
low.

| Quantity | Value |
|---|---|
| Falling window at FDLY 0 to 7 | 0.84 to 2.84 ns at tt, 1.29 to 4.08 ns at slow and 0.62 to 2.24 ns at fast, from the pulse_gen bench (schematic pulse generator and predriver) with an ideal 10 uA bias in the `.ci/run` of commit 1af6659 |
| Steering switch resistance | at most 30 ohm at 1 mA at every corner and at 85 C (rows zero_switch_out, zero_switch_dump and their hot twins) |
| Core current with FALL high | at most 0.5 mA above FALL low (row core_current_fall_increase) |
| Settled zero level with FALL high | within 0.5% of FALL low (row zero_level_fall) |
| Eye at 300 Mb/s with FALL high | at least 76% at the model's FALL high codes, 78% as a stretch (rows eye_300_fall, eye_300_fall_stretch) |

The results page gives each row's figure at each corner. Take FDLY from the link300_fall pick at
your corner; the model's FALL high sweep in the Behavioural model section shows how the eye moves
with FDLY there.

![Both windows against their codes](datasheet/window.png)

The window WIN against DLY and the falling window FWIN against FDLY at each corner, with the ten
mismatch samples at the typical corner, from the pulse generator's bench with the predriver as its
load and with an ideal 10 uA bias.

![300 Mb/s eye with FALL high at each corner](datasheet/eye_300_fall.png)

The light node over the judged PRBS7 period at 300 Mb/s with FALL high, at the codes that each
panel gives, from link300_fall.

## 50 Mb/s speed

With SPEED low, SPH turns off one unit of the main mirror reference's one and a half, and out_bias
cuts that reference's current to a third, so the half unit left runs at the units' density and
every main unit keeps 0.6 mA while the main reference draws a third of its full-speed current. The
receiver's tail drops to a quarter and the pre-emphasis and falling windows stay off. The rows
main_current_low_speed (the main current at code 12 with SPEED low within 3% of 7.2 mA, from the
trim search's code at each corner), bias_main_settling_50 (the main line within 1% one bit after an
edge) and core_current_50_low_power (at most 1.0 mA at tt) hold it.

![Core current at both speeds](datasheet/core_current.png)

The core current from VDD on PRBS7 at each corner: at 300 Mb/s with FALL low and FALL high at the
model's picks, and at 50 Mb/s at MAIN 12.

## Behavioural model

`model/led_driver.va` is a Verilog-A model of the whole link, from DP and DN to the LED's light node,
for OpenVAF. It uses no events (no cross, timer, transition or delay), so every state is a node
with a time derivative. `benches/model_link.sp` shows how you instantiate it with the same bond
wire and pad as the transistor testbenches.

| Part | Equation |
|---|---|
| Receiver | r = (1 + tanh((V(DP) - V(DN)) / rx_width)) / 2 |
| Data path | four equal lags, path_tau dv(k)/dt = v(k-1) - v(k), with v(0) = r |
| Data | d = (1 + tanh((v(4) - path_threshold) / slice_width)) / 2 |
| Window | tau dl/dt = d - l, with tau = window while d > l and window_reset while d < l |
| Window open | w = speed (1 + tanh((d - l - 1/e) / slice_width)) / 2 |
| Falling window | tau df/dt = fall (1 - d) - f, with tau = fall_window while 1 - d > f and window_reset while 1 - d < f |
| Falling window open | u = fall speed (1 + tanh((1 - d - f - 1/e) / slice_width)) / 2 |
| Output current | tau_out di/dt = i_zero (1 - u) + i_main d + i_pe w - i, tau_out = rise_20_80 / ln 4 rising, fall_80_20 / ln 4 falling |
| Output node | the current i and c_out from OUT to ground |
| LED | diode current is(T) (exp(V(junction, cathode) / (n VT)) - 1), r_series from the anode, c_junction across the diode |
| Light | c_light dV(light)/dt = diode current - V(light) / r_light |

The difference d - l is a high-pass of the data with the window's time constant. It jumps to one
at each rising edge and decays as exp(-t / window), so the window stays open for one window after
each rising edge, and a falling edge resets it within window_reset (50 ps). The falling window is
the same high-pass of the inverted data with its own length fall_window, and while it is open the
zero current leaves OUT, as the steering pair takes it to the dump. With fall at 0 the falling
line stays at 0 V and stores no charge, so the model gives the same light, time step for time step,
as before the falling window was added: the 300 Mb/s and 50 Mb/s runs of the CI run's tt fit gave
identical waveforms with both versions. The diode follows the
kit simulator's temperature law, is(T) = is exp((T/Tnom - 1) eg / (n VT)) (T/Tnom)^(xti/n), with
Tnom = 27 C.

The link300, link300_fall and link50_pick testbenches each fit the model at their corner from
that corner's own transistor runs, with the extracted output array, because testbenches share no
results. No parameter is carried over from another run. The model_units testbench fits only the
unit currents, from the compliance run, and reads them back from the model's own output current.

| Parameter | Taken from |
|---|---|
| i_zero | the trim testbench, zero level after the search |
| i_main, i_pe | the compliance testbench, unit currents at MAIN 12 and PE 13 with OUT at 1.0 V, times the code |
| window at each DLY code | the pulse_gen testbench, width of WIN at codes 0 to 7, with an ideal 10 uA bias, so the model's window at the slow and fast corners is not the chip's |
| fall_window at each FDLY code | the same run, width of FWIN at codes 0 to 7 (fwin_ns_0 to fwin_ns_7), in link300_fall only, with an ideal 10 uA bias, so the model's window at the slow and fast corners is not the chip's |
| rise_20_80, fall_80_20 | a testbench of the data path and output stage (`benches/model_edges.sp`), 20 to 80% edges of the output current at MAIN 12 and PE 0 with OUT held at 1.0 V |
| path_tau, path_threshold | the same testbench, delay from the DP and DN crossing to half the output step for rising and falling data, less half of each edge |
| c_out | the same testbench, the output's capacitance at 100 MHz less the 1 pF pad |
| LED | `benches/led.sp`, read as it is |

The model then runs the 300 Mb/s PRBS7 link at MAIN 12 for every PE code 0 to 15 and DLY code 0 to
7, and picks the pair with the widest eye (a tie goes to the weaker PE code). It also runs the
50 Mb/s link with SPEED low for every MAIN code 1 to 15. The pick assumes an optical receiver with
white noise whose bandwidth follows the bit rate, so that its noise grows with the square root of
the bit rate. At 50 Mb/s the light then needs an opening smaller by the square root of six for the
same signal-to-noise ratio as at 300 Mb/s. The model picks the lowest MAIN code whose
opening at 50 Mb/s reaches the 300 Mb/s opening at the picked codes divided by the square root of
six. The link50 testbench runs at the nominal MAIN 12, and the link50_pick testbench runs the
transistors at the picked MAIN code at tt in CI and at the slow and fast corners under `make
crossings`. It prints the eye, the model's error at that code and the mean LED current over the
judged period. It sweeps only the DLY codes within 10% of half a bit at 300 Mb/s, which gives the
same 300 Mb/s pick as link300. The 300 Mb/s model runs take a point every 20 ps and the 50 Mb/s
runs at most every 100 ps (design failure note "Model eye against the model's time step"). The eye
of every model run uses the same measurement as the transistor testbenches.

With FALL high, the link300_fall testbench sweeps the codes in three stages. It first picks PE and
DLY with FALL low, among the DLY codes within 10% of half a bit, then runs every FDLY code at that
pair, every PE and DLY code at the best FDLY, and every FDLY code again at the best PE and DLY. The
pick is the widest eye of all those runs, a tie going to the weaker PE code and then to the shorter
falling window. With FALL high the DLY code is not held to half a bit, so the pick may take a longer
rising window.

The transistors then run the link300 deck at the picked codes with FALL high (`link300_fall`, one
PRBS7 period after the same preamble as link300). That run gives the eye, the bits wrong, the core
current and the zero level in the longest run of zeros against the idle level before the data
(zero_level_fall_idle). The settled zero level and the core-current increase with FALL high are
read by `benches/fall_current.sp`, which runs the data path and the output path with OUT held at
1.0 V through two PRBS7 periods, FALL low and then FALL high. FALL rises in the middle of a run of
four ones, where no window is open, and the bench runs at FDLY 7, the longest falling window, which
keeps the zero current on the dump the longest. It compares the zero level with FALL high with the
same bits with FALL low, and not with the idle level before the data, because with FALL low the zero
level in the longest run of zeros already lies 0.40% above the idle level at tt (design failure
note "Cost of a time point in the link decks").

![Model eye with FALL high against PE, DLY and FDLY](datasheet/model_sweep_fall.png)

The model's eye with FALL high at each corner: above, against PE and DLY at the FDLY code of the
sweep's second stage, with the pick marked where it lies at that code; below, against FDLY at the
pairs that the first and third stages swept. Each title gives the pick and the transistors' eye
there.

The picks keep the window within 10% of half a bit (1.5 to 1.83 ns), as the pulse generator is
specified, and the row picked_window_half_bit holds that at every corner. In the run of `.ci/run`
at commit 682b1d9, which had no such bound, the widest model eye lay at longer windows (2.24, 2.43
and 1.74 ns, from the schematic pulse generator) with weaker PE codes and was 0.28, 0.07 and 0 points wider than the bounded pick at
tt, slow and fast. The
results page gives, for each corner, the picked codes (rows picked_pe_code, picked_dly_code and
picked_main_code_50), the window at the picked DLY code, the model's eyes at both speeds (model_eye
and model_eye_50), the transistors' eye at the picked codes (eye_300) and their difference
(model_agreement at tt, model_error_corners at every corner). Rows model_main_unit and model_pe_unit
hold the unit currents of the model fitted from the compliance run to the specification's 0.6 mA
and 0.5 mA at tt. The planted fault that draws the pre-emphasis reference copy with half its
fingers moves model_pe_unit out of its band, to 0.260 mA in `signoff sim signoff/led_driver.toml
model_units --corner tt` on a copy with the fault applied.

![Model eye against PE and DLY](datasheet/model_sweep.png)

The model's eye at 300 Mb/s against PE and DLY at each corner, with the picked pair marked and the
transistors' eye at that pair in each title.

## Results

`make datasheet RUN=folder` writes the results page and the plots from the folder of a whole run
of `signoff run signoff/led_driver.toml` (by default `build/signoff/led_driver`). The results page
gives every row of the run at each corner with its limit, its view and the sign-off's verdict, the
mismatch samples, and the rows and parts that are still open with their reasons from
`signoff/pending`. The view is the netlist that the run simulated. The extracted array is the
drawn output array's extracted netlist with the other blocks as schematics, the schematic view has
no drawn block, and a figure whose name begins with model_ comes from the behavioural model.

Each plot names the run that made it along its bottom edge. The eye, window, one-level, loop-gain,
model-sweep and core-current plots of this revision come from the whole sign-off run of `.ci/run`
on a clean clone of commit 1af6659, on the array drawn with the 48-finger steering switches, drawn
by the functions of `measure/datasheet_plots.py` one at a time. That run lost one of the ten trim
mismatch samples to a time step too small in the LED diode (design failure note "Trim bench stopped
in the LED diode"), so the trim plot and the results page `doc/datasheet_results.md` still come from
the release run `signoff run signoff/led_driver.toml --release` at commit 392710c, before the
falling-edge mode; they have not been made again.

### Rows not met

The run that this revision's results page comes from ended with SIGNOFF OPEN, because these rows
are not met and are listed in `signoff/pending`. Each has three attempts on record under
`doc/failures/attempts/` and is marked out of reach in the configuration, so it can stand at a
release. The results page gives the figures of each.

| Row | What is missed |
|---|---|
| enable_edge_vds | the headroom string's cascode briefly exceeds the hv drain-source limit at the rising edge of EN with VDDH at the top of its range |
| output_rise, output_fall | the output current edges are faster than the range that the project sets at the typical corner |
| fall_steer_skew | with FALL high, the zero current leaves OUT 185 ps after the main units' fall at the slow corner and 115 ps before it at the fast corner, against 100 ps; three attempts are on record and the row is not marked out of reach |

Two stretch rows are printed as missed and gate nothing: the stretch eye of 72% at 300 Mb/s at the
typical and fast corners (71.98% and 70.50% in the run of 1af6659), and the main current one bit
after a rising edge with the window on at the slow corner (1.39% against 1%).

### Plots

![300 Mb/s eye at each corner](datasheet/eye_300.png)

The light node over the judged PRBS7 period at 300 Mb/s, folded onto two bits, at the codes that
each panel gives. The eye in each title is measured by the link bench's own eye code and equals the
run's figure.

![50 Mb/s eye at each corner](datasheet/eye_50.png)

The same at 50 Mb/s with SPEED low, so without pre-emphasis.

![Zero level before and after trim](datasheet/trim.png)

The zero level at the nominal code before the search and at the end of the trim run, for the ten
fixed-seed mismatch samples at the typical corner and the three corners.

![One level against the output voltage](datasheet/one_level.png)

The one level of the compliance bench at MAIN 12 and of the full-code bench with the trim at its
top. Each bench reads its current at two operating points, OUT at 1.0 V and 0.6 V, so each line
joins two points and does not show the shape of the curve between them.

![Regulator loop gain](datasheet/loop_gain.png)

The zero-level regulator's loop gain, broken at ZG, with OUT held at 0.6 V and 2.0 V.

![Drawn output array](output_array_layout.png)

The drawn output array, written by `make layout_png`. `doc/output_array.md` describes its
floorplan and checks.
