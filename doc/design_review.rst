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
       next edge), a 16-cycle wait after VDDH_OK, READY after 39 cycles, loop unity-gain frequency
       of at least 8 MHz. Counts are RTL parameters.
     - The search's self-checking bench with a comparator model that answers 250 ns after each
       code change, over every code 0 to 31. The trim bench at every corner.
     - The trim bench runs in CI at the three corners and over ten mismatch samples. The
       self-checking bench is not built yet.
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
     - Trim bench at the three corners and the mismatch samples run in CI. Logic sweep and crossing
       run not built yet.
   * - DR3
     - The trim span covers too little of the untrimmed spread when the bias core runs in strong
       inversion (bias factor from 0.67 to 1.55 over the corners).
     - serious
     - Weak-inversion constant-gm bias, whose current is nearly flat over temperature with rsil.
       The span is stated as a factor range. LIMIT reports a search that ends at either end.
     - The trim bench at the crossings ff, low rsil, 85 C and ss, high rsil, -20 C, printing the
       untrimmed error and the code.
     - Untrimmed error and code printed at the three corners. Crossing runs not built yet.
   * - DR4
     - At 0.6 V on OUT the zero cell had no margin. As it compressed, the op-amp raised ZG, and the
       replica that shared ZG raised every unit. A signed compliance figure let a rise pass.
     - serious
     - Unit mirrors are referenced to IT, a copy of the trim current, not to ZG. The zero cascode
       has its own gate VCZ that tracks ZS. The compliance figure is the absolute change.
     - The compliance bench at the slow corner, printing ZG and the zero and main currents at
       1.0 V and 0.6 V. A unit test of the compliance measurement with a rising current.
     - Both run in CI. The run at the high-rsil, 85 C crossing is not built yet.
   * - DR5
     - A differential input at 0.45 V to 0.75 V common mode can't be taken by one input pair at the
       slow corner.
     - serious
     - DP and DN are complementary full-swing 1.2 V CMOS data.
     - The link benches drive full-swing complementary data. The receiver's duty-cycle distortion
       at ss, 1.08 V, -20 C and ff, 1.08 V, 85 C.
     - Link benches run in CI. The receiver crossing runs are not built yet.
   * - DR6
     - With EN high and VDDH late, the search runs without the LED current and ends at code 31.
       With EN rising together with VDD, the flops start at random.
     - serious
     - The search waits for VDDH_OK and restarts if it falls. EN must stay low until VDD is valid.
     - The trim bench with VDDH arriving 5 us after EN.
     - Not built yet.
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
     - Each unit and the zero cell are sized for their own current with the trim at its top.
       Neither run is built yet.
   * - DR11
     - A global maximum step of 10 ps over the link run would take about 45 minutes.
     - minor
     - No bench sets a global maximum step.
     - CI prints each bench's run time.
     - Runs in CI.
