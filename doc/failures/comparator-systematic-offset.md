# Comparator: systematic offset of the two-stage version

The first comparator was a mirror-loaded PMOS pair followed by an NMOS common-source stage and an inverter. In the comparator bench the resolution time for a 0.3 mV step reached 180 ns at the fast corner in one direction and 105 ns at the slow corner in the other, because the quiescent level of the second stage and the inverter threshold drifted apart by up to 0.2 V, which is 0.2 mV at the input. A differential second stage and a third stage whose devices copy the second stage's diode and tail reference fix the balance point by construction, so the trip point now stays within 0.07 mV of zero and both directions resolve in 35 to 45 ns at all three corners.
