# Output edges, attempt 3

One of the three attempts at output current edges of 200 to 300 ps at tt (rows output_rise and
output_fall), from the design failure note "Slower switch gates from both rails".

A third attempt made only the main groups' slew devices twice as long and left the window groups
as they were. The same command gave rises of 465 to 533 ps, because the fast window current now
leads the slow main current within one edge, window gates 550 to 639 ps ahead of the main gates,
and a pre-emphasis change with history of 3.4 to 15.7%. Both attempts were taken out again.
