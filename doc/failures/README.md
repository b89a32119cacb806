# Design failures

Each note here records a version that did not work, why, and what fixed it, and names the runs it
rests on. A `signoff sim` or `signoff run` without `--schematic` simulates the drawn output array's
extracted netlist with the other blocks as schematics, and one with `--schematic` simulates the
schematics alone. The note on the eye measurement also read runs of the behavioural model. The
folder `attempts/` holds the three recorded attempts of each row that the configuration marks out
of reach.
