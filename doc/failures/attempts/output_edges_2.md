# Output edges, attempt 2

One of the three attempts at output current edges of 200 to 300 ps at tt (rows output_rise and
output_fall), from the design failure note "Slower switch gates from both rails".

A second attempt repeated the same lengths after the pulse generator's window had lost its history
(design failure note "Window width after a long idle"). `signoff sim signoff/led_driver.toml
bias_lines --corner tt,slow,fast -j 3` gave rises of 188, 281 and 143 ps and falls of 261, 333 and
261 ps. The pre-emphasis change with history fell to 4.28% at the fast corner, still above 1%, the
window gates lagged the main gates by 120 ps at the slow corner, and the run at the fast corner with
VDDH 3.0 V stopped on a time step too small at 53 ns.
