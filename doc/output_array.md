# Drawn output array

`make layout` draws the output array into `build/gds/output_array.gds`. The script
`layout/output_array.py` makes each of the kit's PCells (SG13_dev nmos, nmosHV and rsil) once
through KLayout, reads them back with gdstk, and places and wires them for this array alone. The
array is 228.5 um by 204.0 um (46,614 um2, from `signoff run signoff/output_array.toml`). Its
picture is `doc/output_array_layout.png`, written by `make layout_png`.

## Floorplan

The units sit in slots of 15.6 um by 30 um, nine columns by four rows, inside a ring of dummy
units tied to PGND. Main and pre-emphasis groups alternate so that every binary group has its
centroid at the centre of the array, which the script prints as it runs. Column 0 is 2.5 slots
wider than the others to make room for the zero cell's steering pair, whose switches of 144 um in
48 fingers put 12.5 um of active area side by side in each column of the zero cell. Outside the
centre it holds seven half slots: the two halves of each LSB unit at its ends, joined on Metal4 across the array,
and half dummies between them.

| Row | Columns -4 to 4 |
|---|---|
| 1.5 | P3 M3 P2 M1 (M0 half, five half dummies, P0 half) P1 P2 M3 P3 |
| 0.5 | M3 P3 M2 (centre) M2 P3 M3 |
| -0.5 | M3 P3 M2 (centre) M2 P3 M3 |
| -1.5 | P3 M3 P2 P1 (P0 half, five half dummies, M0 half) M1 P2 M3 P3 |

The centre spans columns -1 to 1 of both middle rows, 85.8 um by 60 um. It holds both mirror
references and the zero cell with its steering pair, each split into parts that are placed
point-symmetric about the centre, so that every part's centroid falls at the centre. Each part
keeps the units' finger widths and device heights. The 200 ohm rsil unit and its two dummy strips
stand in a column at the middle that spans both rows.

| Part | Devices | Drawn as |
|---|---|---|
| Pre-emphasis reference | XRPC, XRPW, XRPS (2 units) | four half units at 39.0 um either side of the middle, in both rows |
| Main reference, always on | XRMC, XRMW, XRMS (half unit) | two quarter units, switch gate on VDD |
| Main reference, full speed | XRFC, XRFW, XRFS (one unit) | two half units, switch gate on SPH |
| Zero cell, dump column | a quarter of XZN each, half of XZSD and XZCD | next to the resistor, drains on VDD |
| Zero cell, OUT column | a quarter of XZN each, half of XZSO and XZCO | outside the dump column, drains on an OUT strap |

| Centre row | Left to right |
|---|---|
| 0.5 | pre-emphasis half, main full-speed half, main always-on quarter, rsil column, dump column, OUT column, pre-emphasis half |
| -0.5 | pre-emphasis half, OUT column, dump column, rsil column, main always-on quarter, main full-speed half, pre-emphasis half |

The zero cell and its steering pair take their sizes from `circuits/output_array.sp`. When you
change a finger count there, `make layout` draws the new PCells and widens the columns to the
widest device. A count that does not split into equal halves (quarters for XZN) stops the script.
The OUT column leaves 2.8 um to the pre-emphasis half at the current sizes, and the control drops,
the middle straps and the VDD pads of the zero cell sit at fixed offsets (`CONTROL_DROPS`,
`MIDDLE_STRAPS`, `VDD_PADS`), which you may have to move when a column grows. When the switches
grew from 32 to 48 fingers, the OUT middle strap, the SPH and ZO drops, the lower VDD pad and the
pre-emphasis joins had to move: LVS showed the OUT column of the lower row without an OUT strap
and a join on a PGND strap, and DRC a Via3 past the end of the lower dump drains.

The inner nodes of the parts are joined between the centre rows: each node has a Metal3 line at a
height of its own in both rows and one Metal4 column between them, so LVS sees the schematic's
stacks. The S nodes are joined below the mirror tracks (3.35 to 5.15 um above the row's bottom)
and the X nodes above VCAS (18.0 to 20.4 um), so no join crosses a track or another join.

## Straps and current paths

Each slot has a 3 um Metal4 strap for OUT and one for PGND, joined by 10 um Metal5 trunks along
the top and bottom edges, and column 0 has one of each.

Substrate tap strips of pSD on Activ run along the bottom of every row and along the top edge,
each under a Metal1 to Metal3 PGND band that Via3 arrays join to every PGND strap. The units
stand 30 um high, so without the strip along the top edge the upper 6.3 um of the top row's
cascodes would lie more than the kit's 20 um from a tie (rule LU.b). The kit's KLayout deck flags
only an N+Activ shape that lies wholly beyond its ties' reach, so `make latchup` takes the rule
part by part: `layout/latchup.py` grows the ties by 20 um and lists every part of N+Activ in PWell
left outside. The kit allows 2 mA/um on Metal2 to
Metal5, so the trunks carry the full 18.2 mA. The gate and mirror lines run on Metal3 tracks only
as far as the last unit of each group, with a PGND track between the mirror lines and the gate
lines.

The reference currents enter on their own Metal5 feeds, which run from the left edge over PGND
bands and drop on Metal4 stubs to the drains of every reference part. Each feed meets its mirror
tracks at one place only, the drains of one part, which are joined to that part's gate. No DC
therefore flows in the tracks, and every unit gate sits at the reference's own gate voltage.

ZO, ZD, SPH and VDD run on Metal5 lines of their own along both centre rows, joined at the left
edge on Metal4, and drop on Metal4 lines to their gate straps. SPH runs between ZO and ZD, so the
static line separates the steering pair's complementary gates. VDD also feeds the dump drains of
each zero half through a Metal4 pad. Every path of the reference currents, the zero cell's 1 mA
and their returns stays within the kit's limits at 105 C (1 mA/um on Metal1, 2 mA/um on Metal2 to
Metal5, 0.4 mA a via).

| Path | Current | Drawn |
|---|---|---|
| Reference feed, Metal5 | 0.87 mA (NBM), 0.97 mA (NBP) | 1 um wide |
| Stub to the drains, Metal4 | up to 0.49 mA | 0.8 um wide, four Via3 at each drain pad and four Via4 at the feed |
| Drain strap of a part, Metal2 | up to 0.44 mA | 0.36 um wide, two Via2 to the stub's pad |
| Zero column, ZS strap and run to the resistor, Metal2 and Metal4 | 0.25 mA a column, 0.5 mA a half | 0.6 um wide, two Via2 and two Via3 at each step |
| Zero column, ZM and ZX risers, Metal2 | up to 0.5 mA while one branch of the pair conducts | 0.36 um wide, a Via1 on every strip |
| OUT column drains to their OUT strap, Metal3 | 0.5 mA a half | 0.6 um strap, 2.2 um band, Via3 array on the strap |
| VDD line and pad to the dump drains, Metal5 and Metal4 | up to 0.5 mA a half | 1 um line, 1.2 um pad with Via3 and Via4 arrays |
| Both ends of the resistor | 1 mA | three Via1 each |

## Ports

| Port | Metal | Place |
|---|---|---|
| OUT | Metal5 | top trunk |
| PGND | Metal5 | bottom trunk |
| NBM, NBP | Metal5 | left ends of the reference feeds |
| ZO, ZD, SPH, VDD | Metal5 | left ends of their lines in the upper centre row |
| MG0 to MG3, PG0 to PG3, VCAS, VCZ, ZG, ZS | Metal2 | connectors at the left edge, labelled at their lower ends |

## Checks

`signoff run signoff/output_array.toml` checks the drawn array on its own at the driver's three
corners. Its one row is the one-level change from a 1.0 V to a 0.6 V output at the slow corner,
from the bench `benches/output_array_compliance.sp`, which feeds the array alone through bench
impedances and simulates Magic's extracted netlist at full speed with the zero cell steered to
OUT. The bench feeds each reference from VDD through the Norton equivalent of out_bias's cascoded
copy. The figures below come from `signoff run signoff/output_array.toml` in the clean-clone run of
`.ci/run` at commit 09084f5, which ended with SIGNOFF PASS, the wiring capacitances from its
extracted netlist and the substrate tie reach from `make latchup` on the same layout.

| Check | Result |
|---|---|
| DRC, kit deck in KLayout | no violation |
| Substrate tie reach, rule LU.b part by part (`make latchup`) | no part of the 12,383 um2 of N+Activ in PWell beyond 20 um of the eight tap strips |
| LVS, Magic and netgen | 105 devices and 20 ports match |
| Wiring capacitance, Magic | 3015 fF in all, 61 to 159 fF on each gate line (350 fF on MG0 to MG3, 346 fF on PG0 to PG3), 59 fF on ZO, 61 fF on ZD, 66 fF on SPH, 712 fF on OUT |
| Mirror line coupling to all gate lines, SPH, ZO and ZD, Magic | 3.7 fF (NBM), 4.0 fF (NBP) |
| One-level change, slow corner, extracted array alone | 0.428% (at most 5%) |
| Planted fault, one pre-emphasis unit drawn as a main unit | caught by LVS |

## Extracted netlist in the driver's benches

Magic's netlist holds every finger and dummy as its own device (2797 in all), which made the trim
bench five times slower than the schematic. `make pex` therefore merges its parallel fingers and
drops the devices shorted to one net, keeping every wiring capacitor, and `signoff/led_driver.toml`
takes the array from that netlist through its `extracted` key. For the array above it writes 104
devices from 1354 fingers, and drops 1442 shorted dummies.

The runs below compare it with the schematic, each from `signoff sim signoff/led_driver.toml
BENCH` at the corner given, on the shared machine with up to two simulations at a time. A time is
given where the command ran a single simulation.

| Bench, corner | Extracted array | Schematic |
|---|---|---|
| compliance, slow | 0.410% | 0.410% |
| trim, slow, VDD 1.32 V and VDDH 3.0 V | 0.284% after trim at code 20, 3024 points | 0.284% at code 20, 3049 points, 126 s, before the bench's shunts |
| bias_lines, fast, VDDH 3.0 V | window history 1.011%, main current 0.217%, 8331 points | 0.089%, 0.287%, 8357 points, 296 s |
| link50, tt | eye 99.974%, core current 0.846 mA, 8107 points, 399 s | eye 99.967%, 0.845 mA, 8432 points, 330 s |
| link300, tt | eye 71.90%, no bit wrong, core current 3.181 mA, 17634 points, 1078 s for the whole command | not run |

The compliance and trim figures agree because the extraction adds only capacitance. The window
current's history at fast with VDDH 3.0 V misses its 1% on the extracted array, as the design
failure note "Window current against its history on the widened array" explains.
