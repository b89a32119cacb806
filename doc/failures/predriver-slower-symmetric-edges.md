# Slower switch gates from both rails

The predriver that drives the switch gates from weak devices at both rails gives output current
edges of 102 ps rising and 136 ps falling at tt, against the 200 to 300 ps that the driver's
configuration sets at tt (rows output_rise and output_fall). Three attempts to slow them were made
and taken out again. Each is recorded in `doc/failures/attempts/output_edges_1.md` to
`output_edges_3.md`: twice the slew device lengths in every group, the same after the window had
lost its history, and twice the lengths in the main groups alone.

Slower edges need the switch gate to pass its 0.55 to 0.7 V turn-on region more slowly, and every
version tried moved the instant at which the window units turn on against the main units or made
the window current depend on the bits before it. The output edges stay at 102 and 136 ps at tt.
