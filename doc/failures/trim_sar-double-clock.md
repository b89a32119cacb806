# Trim search counted each clock edge twice

The first co-simulated search finished in about 1.1 us instead of 3.8 us, and decided its bits on
comparator samples taken long before the loop had settled. The bridge into the logic had an
undecided band from 0.3 V to 0.7 V on every input, so a rising clock passed 0, unknown and 1, and
the logic saw a positive edge at each of the two steps. It showed in a scratch run of the search
with a behavioural comparator at the typical corner, which reached its code at 2.05 us.

The clock, enable and VDDH_OK inputs now cross at one threshold of 0.6 V with no undecided band.
Only the comparator keeps the band, because an undecided comparator must not pass as a decision.
