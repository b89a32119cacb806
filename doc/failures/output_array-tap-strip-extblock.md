# Tap strip too close to the resistor's EXTBlock

The first array with the grown mirror references split about the centre failed DRC with two EXTB.c
markers (EXTBlock space to pSD under 0.31 um) where the upper centre row's tap strip stops on
either side of the rsil column (`signoff run signoff/output_array.toml --only drc,lvs -j 2`, drawn
layout). The strip had been cut 4.45 um from the middle so that it still reached the last source
finger of the main reference part, which left its pSD 0.24 um from the EXTBlock that the rsil
PCell draws 0.18 um around its body. The strip now stops 4.55 um from the middle, 0.34 um from the
EXTBlock, and still takes that finger's tie.
