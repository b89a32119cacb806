# Slower switch gates from both rails

The predriver that drives the switch gates from weak devices at both rails gives output current
edges of 102 ps rising and 136 ps falling at tt, against the 200 to 300 ps that the driver's
configuration sets at tt (rows output_rise and output_fall). To bring them back, the weak devices
of every slew stage were made twice as long (the pmos l = 1 um, the nmos l = 2 um) with the same
fingers, which roughly halves their current.

`signoff sim signoff/led_driver.toml bias_lines --corner tt,slow,fast -j 3` on that version gave
rises of 187, 281 and 150 ps and falls of 261, 333 and 261 ps at tt, slow and fast. The slower
window gates no longer let the pre-emphasis current settle in the window: its change with history
rose to 1.48% at tt and 9.1% at the fast corner (row bias_pe_settling, at most 1%), and the window
gates lagged the main gates by 121 ps at the slow corner (row window_alignment, at most 80 ps). The
change was taken out again, and the two edge rows are listed as not met.

A second attempt repeated the same lengths after the pulse generator's window had lost its history
(design failure note "Window width after a long idle"). `signoff sim signoff/led_driver.toml
bias_lines --corner tt,slow,fast -j 3` gave rises of 188, 281 and 143 ps and falls of 261, 333 and
261 ps. The pre-emphasis change with history fell to 4.28% at the fast corner, still above 1%, the
window gates lagged the main gates by 120 ps at the slow corner, and the run at the fast corner with
VDDH 3.0 V stopped on a time step too small at 53 ns.

A third attempt made only the main groups' slew devices twice as long and left the window groups
as they were. The same command gave rises of 465 to 533 ps, because the fast window current now
leads the slow main current within one edge, window gates 550 to 639 ps ahead of the main gates,
and a pre-emphasis change with history of 3.4 to 15.7%. Both attempts were taken out again.

Slower edges need the switch gate to pass its 0.55 to 0.7 V turn-on region more slowly, and every
version tried moved the instant at which the window units turn on against the main units or made
the window current depend on the bits before it. The output edges stay at 102 and 136 ps at tt.
