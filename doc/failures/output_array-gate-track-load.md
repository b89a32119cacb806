# Gate lines loaded by full-width tracks

In the first drawn array every row carried all eight gate lines and both mirror lines as Metal3
tracks 0.26 um apart over the whole array width, with the connectors on a 0.7 um pitch. The
extracted wiring capacitance (`signoff extract signoff/output_array.toml`, drawn layout) was 236 to
315 fF on each gate line, most of it coupling to the neighbouring tracks, against the 20 to 50 fF
that the predriver bench estimates. The LSB group carried the same wire as group 3 for one
eighth of its gate area, and MG0 coupled 140 fF into NBP, so every main edge would have kicked
the pre-emphasis mirror line.

Each track now runs only as far as the last unit of its group in that row, the tracks sit 0.65 to
0.9 um apart, a PGND track between the mirror and gate tracks shields the mirror lines, and the
connectors on a 1.2 um pitch span only the rows. The gate lines now carry 53 to 134 fF, roughly in
proportion to their group sizes, and the two mirror lines couple less than 3 fF to all gate lines
together.
