# Output edges, attempt 1

One of the three attempts at output current edges of 200 to 300 ps at tt (rows output_rise and
output_fall), from the design failure note "Slower switch gates from both rails".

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
