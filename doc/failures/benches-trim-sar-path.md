# Path of the compiled search in a cell file

With the co-simulation wrapper listed as a cell, a scratch run of the search stopped because Icarus
could not open `$root/build/rtl/trim_sar.vvp`. The sign-off command expands `$ROOT` in a deck and
in the files that the deck includes, but not in a cell's schematic. The benches now include
`circuits/trim_sar.sp` beside the top, and the wrapper is not listed as a cell.
