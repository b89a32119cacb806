# Falling line on the rising line's bias

The first falling line took its starving gates from the rising line's diodes, IB and NB. With FALL
low, the pulse_gen bench at tt (`signoff sim signoff/led_driver.toml pulse_gen --corner tt
--schematic`) gave a window of 1.747 ns at DLY 3, where the line without the falling copy gave
1.647 ns. The falling line's six starving gates doubled the capacitance on each diode node, which
cut the kick that a starved stage gives its own bias by about half, and that kick had been speeding
the stage. With FALL high, each falling edge kicked the same nodes again. A hand-written deck of the
pulse_gen bench, with edges after long and single runs at DLY 3 and FDLY 3 at tt, gave rising
windows of 1.747, 1.803, 1.747 and 1.829 ns with FALL high against 1.743, 1.742, 1.743 and
1.766 ns with FALL low, so a rising window after a single zero grew by about 60 ps.

Copies of IB and NB inside pulse_gen for the falling line put the rising window at 1.666 ns and
kept it apart from FALL, but the rising line's kicks then reached the falling line through the
copies, and its window moved from 1.609 to 1.665 ns with the data.

The falling line now has a sink of its own in the bias generator, the seventh, and its own diodes.
Its series switch opens and its drain is held at VSS unless FALL and SPEED are both high, so the
sink draws nothing in the specification's mode. The pulse_gen bench at tt gives 1.646 ns at DLY 3
with FALL low and with FALL high, and the falling window at FDLY 3 is within 0.01% of the rising
window at DLY 3 (0.26% longer at the slow corner, 0.34% shorter at the fast one).
