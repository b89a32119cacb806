# Top row of the array beyond the substrate ties' reach

The array drawn with tap strips along the bottom of each row only passed the kit's KLayout deck,
but the upper 6.3 um of all 17 top-row dummy cascodes (ten full slots and seven half slots of
column 0) lay more than 20 um from a pSD-PWell tie, against the kit's rule LU.b: `make latchup`
on that layout listed 17 parts from y = 185.1 to 191.4 um. The units stand 30 um high and the top
row had no strip above it, so its cascodes, 10 um high from 17.4 um above the row's bottom, reached
26.3 um above the last strip. The kit's deck missed them because it flags only an N+Activ shape
that no part of the grown ties touches, and each cascode's lower end lies within reach.

A tap strip with its PGND band now runs along the top edge, joined by Via3 arrays to the PGND
straps, which reach up to it. `make latchup` lists no part beyond reach, and `signoff run
signoff/output_array.toml --only drc,lvs -j 2` passes DRC and LVS. The only change in the reduced
extracted netlist is OUT to PGND wiring capacitance, from 287.8 to 299.8 fF, where the OUT straps
cross the new band.
