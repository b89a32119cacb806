# Steering switches of 48 fingers in the drawn centre

The drawn centre had room for steering switches of 96 um in 32 fingers, whose halves of 8.5 um of
active area sat side by side in each centre row between the resistor column and a pre-emphasis
reference half. When the switches grew to 144 um in 48 fingers for their resistance at 85 C (design
failure note "Zero cell switches too narrow when hot"), `make pex` stopped: each half is 12.5 um
wide, so the OUT column ran 5 um into the pre-emphasis half and LVS found OUT, ZO, NBP, VCAS, VCZ,
ZS and PGND shorted to one net.

Column 0 is now two and a half slots wider than the others instead of one and a half, and the
pre-emphasis halves stand at 39.0 um from the middle instead of 31.2 um. Four fixed offsets had to
follow, each found by the next `make pex` or `signoff run signoff/output_array.toml`:

| Run | What it found | Fix |
|---|---|---|
| `make pex` | the OUT column of the lower row held no OUT strap | the middle OUT strap moved from 19.4 to 21.0 um left of the middle and the PGND strap to 18.0 um right of it, with the upper row's SPH drop moved off the new strap |
| `make pex` | OUT shorted to ZO, the lower row's ZO drop on the moved OUT strap | the drop moved to 24.0 um left of the middle, over its own switch |
| `make pex` | two lv S/D terminals on PGND, the pre-emphasis reference's S join on the PGND strap of column -1 | the pre-emphasis joins moved with their halves, to 37.0 and 36.2 um left of the middle |
| `signoff run signoff/output_array.toml` | V3.c1, the lower row's VDD pad past the end of the dump drains' Metal3 | the pad moved to 10.5 to 9.6 um left of the middle, clear of the main reference's joins |

The array is now 228.5 um by 204.0 um (46,614 um2) and ended with SIGNOFF PASS. Its wiring grew
from 2916 to 3003 fF and the gate lines of the pre-emphasis groups from 326 to 346 fF.
