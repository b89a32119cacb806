# Falling line sink in the pulse_gen bench

The pulse_gen bench first fed the falling line from a plain mirror of two kit devices, 2 um by 2 um,
because an ideal source has no way to stop when the line is cut. At the fast corner
(`signoff sim signoff/led_driver.toml pulse_gen --corner fast --schematic`) the falling window came
out 4% shorter than the rising window at code 3 (1.211 against 1.262 ns), and with devices of 10 um
by 10 um still 3% shorter (1.223 ns). A hand-written deck with an ideal 10 uA source in place of the
mirror gave 1.260 ns. The mirror's output sat about 0.4 V above its diode at VDD 1.32 V, and its
drain conductance raised the line's current.

The bench now feeds the falling line from a cascoded mirror built as the bias generator's sinks
are. The falling window at code 3 is then within 0.5% of the rising window at every corner.
