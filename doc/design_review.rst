Design review
=============

The plan of the driver was reviewed against the specification before any circuit was drawn. Each
finding below is a case that breaks the plan as first written, with its severity, the change that
the plan now carries, and the test or run that covers it. The last column says plainly whether that
test exists and runs in CI yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR1
     - With three-cycle steps and a two-flop synchroniser, the comparator is read 100 ns after the
       trial bit. A 5 MHz loop has then covered only about 12% of the MSB step, so the MSB decision
       can be wrong and the search can't recover.
     - serious
     - Four-cycle steps (200 ns settling, 100 ns comparator, one sampling flop, decision on the
       next edge), a 16-cycle wait after the filtered headroom condition, READY 43 cycles after
       both headroom flags are high (a one-cycle confirmation since the late headroom drop found
       by sar_bench), loop unity-gain frequency of at least 8 MHz. Counts are RTL parameters.
     - The search's self-checking bench with a comparator model that answers 250 ns after each
       code change, over every code 0 to 31. The trim bench at every corner.
     - The trim bench runs in CI at the three corners and over ten mismatch samples. The
       self-checking bench sar_bench runs in CI and finds every code 0 to 31.
   * - DR2
     - The error budget after trim came to 4.3% to 5.7%: the search ends up to a whole step low,
       the step grows with the bias factor, the comparator offset is a larger share of a small
       reference voltage, and leakage of the off units was not counted.
     - serious
     - A half-step cell switched on after the last decision, a span of 0.75 to 1.30 in steps of
       1.77%, comparator offset sigma of at most 0.5 mV, off-unit leakage under 3 uA. The new sum
       is 3.1%.
     - The logic bench sweeping the target across one step. The trim bench at the fast corner and
       over mismatch samples. A crossing run at low rsil and -20 C.
     - Trim bench at the three corners and the mismatch samples run in CI. The crossing run at
       ss with bcs passives and -20 C is in the crossing page. The logic sweep runs in CI in
       sar_bench, eight points a step over every code.
   * - DR3
     - The trim span covers too little of the untrimmed spread when the bias core runs in strong
       inversion (bias factor from 0.67 to 1.55 over the corners).
     - serious
     - Weak-inversion constant-gm bias, whose current is nearly flat over temperature with rsil.
       The span is stated as a factor range. LIMIT reports a search that ends at either end.
     - The trim bench at the crossings ff, low rsil, 85 C and ss, high rsil, -20 C, printing the
       untrimmed error and the code.
     - Untrimmed error and code printed at the three corners in CI. The crossings ff + wcs + 85 C
       and ss + bcs + -20 C at each end of both supplies are in the crossing page, outside CI.
   * - DR4
     - At 0.6 V on OUT the zero cell had no margin. As it compressed, the op-amp raised ZG, and the
       replica that shared ZG raised every unit. A signed compliance figure let a rise pass.
     - serious
     - Unit mirrors are referenced to IT, a copy of the trim current, not to ZG. The zero cascode
       has its own gate VCZ that tracks ZS. The compliance figure is the absolute change.
     - The compliance bench at the slow corner, printing ZG and the zero and main currents at
       1.0 V and 0.6 V. A unit test of the compliance measurement with a rising current.
     - Both run in CI. The crossing page has the compliance bench at ff + wcs + 85 C and at every
       other crossing.
   * - DR5
     - A differential input at 0.45 V to 0.75 V common mode can't be taken by one input pair at the
       slow corner.
     - serious
     - DP and DN are complementary full-swing 1.2 V CMOS data.
     - The link benches drive full-swing complementary data. The receiver's duty-cycle distortion
       at ss, 1.08 V, -20 C and ff, 1.08 V, 85 C.
     - Link benches run in CI, with a row on the receiver's distortion in the whole data path.
       The receiver bench runs at every crossing outside CI, and over ten mismatch samples in CI.
   * - DR6
     - With EN high and VDDH late, the search runs without the LED current and ends at code 31.
       With EN rising together with VDD, the flops start at random.
     - serious
     - The search waits for VDDH_OK and restarts if it falls. EN must stay low until VDD is valid.
     - The trim bench with VDDH arriving 5 us after EN. sar_bench with VDDH_OK rising 5 us and
       20 us after EN, and sar_reset from unknown and random flop states.
     - Runs in CI at every corner. sar_bench and sar_reset run in CI in Icarus.
   * - DR7
     - A 10 pF zero-bias capacitance in the LED's diode model grows to about 33 pF in forward bias
       and its current was counted as light, which closes the eye at the fast corner.
     - serious
     - The LED is a DC diode with a linear 10 pF across its junction, and only the junction current
       drives the light node. The realistic eye ceiling is about 73%.
     - An LED-only step bench at -20, 27 and 85 C. link300 at the fast corner.
     - LED step bench runs in the unit tests. link300 runs at the three corners in CI.
   * - DR8
     - A 10-cycle wait ends 1.2 us after EN, while the bias may take up to 2 us.
     - minor
     - A 16-cycle wait after VDDH_OK, bias within 0.5% of final 1.2 us after EN.
     - The start-up bench prints the time to 0.5% as well as to 95%.
     - Runs in CI.
   * - DR9
     - The comparator's output can sit between logic levels near the final decision, and reaches
       the search as unknown.
     - minor
     - The comparator ends in a full-swing inverter, and the bench fails on an unknown sample.
     - The trim bench reads the comparator at every clock edge and gives no trim figure when one
       sample lies between 0.3 and 0.7 of VDD.
     - Runs in CI.
   * - DR10
     - Full codes sink 18.2 mA with the trim at its top, not 15.7 mA. A cascode may see VGD equal
       to OUT while VCAS is at 0 V.
     - minor
     - Sizing for 18.2 mA, OUT below 2.4 V in use, hv devices below 3.0 V.
     - The compliance bench at full codes. An EN-low run at 3.6 V and 85 C.
     - Both run in CI: the compliance bench at full codes at the slow corner, and the EN-low
       bench at the typical and fast corners. The full-code bench runs at every crossing too. An
       EN-high bench at VDDH 3.6 V checks every hv device through enable, trim and full-code data
       at every corner in CI. At the rising edge of EN it finds 3.22 V for about 0.1 ns on the
       headroom string's cascode, which is listed as not met.
   * - DR11
     - A global maximum step of 10 ps over the link run would take about 45 minutes.
     - minor
     - No bench sets a global maximum step.
     - CI prints each bench's run time.
     - Runs in CI.

Review of the first cut
-----------------------

The first cut was run outside CI at supply pairs and sequences that CI did not cover, and the
changed sequencing was reviewed again. A second reading of the plan against the specification
added the last two cases. The test or run column names what covers each case, and the status
column says whether it runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 18 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - DR12
     - At VDD 1.32 V and VDDH 3.0 V, both in range, READY never rose at the typical and slow
       corners and the code stayed at its wait value. The bias-current detector in out_bias held
       the output bias off, because its load grew with VDD, and the old VDDH flag left only 0.1 V
       of margin with no hysteresis.
     - serious
     - A longer detector load, and a headroom block whose conditions are ratios of rhigh units to
       VDD with hysteresis.
     - The trim bench at VDD 1.32 V and VDDH 3.0 V at every corner, and a mismatch run of the
       headroom bench there.
     - Runs in CI.
   * - DR13
     - A single threshold on VDDH between 2.7 V and 3.0 V spreads too far over temperature when
       it comes from bias_gen or from a threshold voltage.
     - serious
     - VDDH above 2.10 x VDD and OUT above 0.70 x VDD, each a resistor ratio, filtered over four
       clock cycles.
     - The headroom bench prints both trip points at every corner and at VDD 1.08 V and 1.32 V.
     - Runs in CI. The crossing runs cover -20 C and 85 C with each passive corner.
   * - DR14
     - With VDDH ramping slowly after EN, a detector whose reference is not yet valid reads VDDH
       as good, the search ends at code 31 and the held code freezes it.
     - serious
     - Both conditions read low while VDDH is low. A search during which a condition fell runs
       again, and one that ends at code 0 or 31 also waits out the filter's time.
     - The ramp bench holds VDDH at 1.0, 1.5, 2.0 and 2.5 V for 6 us each and must end with the
       code of a normal start. sar_bench drops each condition from every quarter cycle of the
       search.
     - Runs in CI at every corner. sar_bench runs in CI in Icarus.
   * - DR15
     - After READY, a VDDH dip removes the LED load when READY falls, the rail recovers and READY
       returns, so the link chatters.
     - minor
     - The code is held after a completed search. READY follows the filtered VDDH condition, whose
       hysteresis of 0.25 x VDD exceeds the LED's load step in 15 ohm of rail.
     - The dip bench removes IREF after READY and dips VDDH through 15 ohm. It allows one READY
       fall and needs the code and zero level unchanged after recovery.
     - Runs in CI at every corner. sar_bench drops VDDH_OK after READY for 20 cycles and for
       2 cycles, with the reference gone, and runs in CI in Icarus.
   * - DR16
     - Judging one PRBS7 period after a preamble saves only 42% of the link run, and the ring of
       the pad, bond wire and LED junction after every output edge kept the step near 8 ps.
     - minor
     - One period judged after a preamble of 18 bits (16 at 50 Mb/s), data from 4.6 us, output
       current edges of about 100 to 150 ps set by the predriver's weak last stage, and link50 at ngspice's default
       truncation tolerance, which the co-simulated search otherwise lowers for the whole deck.
     - Each link run prints its time points, and CI prints each run's time and points.
     - Runs in CI.
   * - DR17
     - The 300 Mb/s eye row can pass on the schematic output stage while wiring on OUT, the gate
       lines and the mirror lines lowers the drawn array's eye.
     - serious
     - The output array is drawn and signed off in its own configuration, and every bench of the
       driver simulates its extracted netlist. A missing netlist fails the run.
     - Every bench that holds the array, link300 among them.
     - Runs in CI.
   * - DR18
     - With IREF switched off after READY, a brief VDDH dip restarted the search against 0 V on the
       reference resistor, which ended at code 0 with the zero level 24% low.
     - serious
     - Only an EN cycle starts a new search after a completed one. The code is held through any
       supply event.
     - The dip bench, as for DR15. sar_bench holds the code through flag drops after READY and
       restarts only on an EN cycle.
     - Runs in CI at every corner. sar_bench runs in CI in Icarus.
   * - DR19
     - A falling window taken from the existing delay line lasts a tenth of a bit: the line slows
       only the edges that a rising D causes, so after a falling D its delayed copy follows in 0.1
       to 0.35 ns whatever DLY is.
     - serious
     - A second line of the same current-starved stages, fed with the inverted data, on its own
       10 uA sink of the same bias generator, tuned by FDLY[2:0] as the first line is by DLY[2:0].
       The falling window is FWIN = not D and not (delayed not D).
     - The pulse_gen bench prints WIN and FWIN at every DLY and FDLY code; pulse_gen_range runs
       the mismatch samples at the codes their rows read. Rows fall_window_shortest,
       fall_window_longest, their mismatch twins, fall_window_tracking, fall_window_skew,
       fall_window_off and fall_window_off_low_speed. The model fits the falling window's length
       from the bench's fwin_ns figures.
     - Runs in CI at every corner, the mismatch rows over ten samples at tt.
   * - DR20
     - A steering pair above the zero cell's hv cascode starves the cell at the slow corner even
       with FALL low; a dump on VDDH puts 3.6 V across an lv gate.
     - serious
     - lv switches XZSO and XZSD between the zero cell's lv device and two hv cascodes, one to OUT
       and one to a dump on VDD, 144 um in 48 fingers so that each stays under 30 ohm at ss with
       wcs rsil from -20 to 85 C. The predriver steers them make before break.
     - zero_steer reads each switch's resistance (zero_switch_out, zero_switch_dump and their
       85 C twins), ZS one bit after a falling window (fall_zs_settling, fall_zs_peak), the
       steering gates' skew and overlap and the current left on OUT in the window. compliance,
       compliance_full, stability, vcas_stability, enable_high and enable_edge run with the pair
       in place at FALL low; fall_current compares the settled zero level at FALL high.
     - Runs in CI at every corner. The planted fault steer_on_win drives the dump switch from WIN
       and is caught by zero_switch_dump.
   * - DR21
     - The CI budget could not hold: the link300 command ran 1153 to 1323 s a corner and the
       pe_copy_half fault reran it at three corners, so a 2-core machine would need more than
       120 minutes.
     - serious
     - link300 split into its fit with the FALL low link, link300_fall with its own fit at the
       FALL high codes, link50_pick, and model_units, a small command that fits the model's unit
       currents from the compliance deck alone; the pe_copy_half fault aims at model_units.
       pulse_gen's mismatch samples run only the codes their rows read.
     - .ci/run prints each bench's run time and time points and the CPU total; the README records
       the starting commit and the end on the same machine.
     - The split runs in CI. The CPU total and the 10-minute bench cap are in signoff/pending
       while they are missed, with the figures of the last clean-clone run.
   * - DR22
     - At 50 Mb/s a reference current cut to a quarter with the reference device unchanged cuts
       every unit to a quarter, and no row at full speed notices.
     - serious
     - SPH switches off one unit of the main reference's one and a half while out_bias cuts its
       current to a third, so the half unit left runs at the units' density and every main unit
       keeps 0.6 mA.
     - compliance_low_speed runs the trim search and reads the main current at code 12 with SPEED
       low (main_current_low_speed, 7.2 mA within 3%); bias_lines_50 reads the main line one bit
       after an edge at 50 Mb/s (bias_main_settling_50); link50 reads the core current
       (core_current_50_low_power).
     - Runs in CI at every corner.
   * - DR23
     - A window fixed at half a bit gives 75.7% with FALL high against 76% at the fast corner, and
       the model's agreement at FALL low leaves little room for a tight bound.
     - serious
     - The falling window has its own length code FDLY, swept by the model with PE and DLY; the
       model's agreement with FALL high is held within 3 pp at every corner, and 78% is a stretch.
     - link300_fall fits the model, sweeps and picks PE, DLY and FDLY for FALL high and runs the
       transistors at that pick: eye_300_fall, eye_300_fall_stretch, function_fall,
       model_agreement_fall and the picked codes.
     - Runs in CI at every corner.
   * - DR24
     - Gate lines of equal length add the same wire capacitance to group 0 as to group 3, so group
       0 slows most.
     - minor
     - Each predriver stage sized for its own extracted line, with the lines shielded from NBM and
       NBP, when the predriver is drawn.
     - group_skew on the predriver bench and window_alignment on bias_lines.
     - The rows run in CI on the schematic predriver with estimated wire loads; the drawn predriver
       is not built yet.
   * - DR25
     - The steered zero current is drawn from VDD, 0.13 to 0.25 mA on PRBS7 for windows of 0.5 to
       1 bit, so a budget of 0.3 mA over FALL low is tight.
     - minor
     - A budget of 0.5 mA over FALL low.
     - fall_current runs the output path and the data path with OUT held at 1.0 V through two
       PRBS7 periods, FALL low then high, and reads core_current_fall_increase and
       zero_level_fall; link300_fall reads the core current at its pick (core_current_fall).
     - Runs in CI at every corner.
   * - DR26
     - The window tables' slow and fast figures assume an ideal 10 uA bias; the bias generator's
       current follows the rsil corner.
     - minor
     - The documents name that bias.
     - The pulse_gen testbench.
     - Documents only.
