# Drawn output array

`make layout` draws the output array into `build/gds/output_array.gds`. The script
`layout/output_array.py` makes each of the kit's PCells (SG13_dev nmos, nmosHV and rsil) once
through KLayout, reads them back with gdstk, and places and wires them for this array alone. The
array is 189.5 um by 204.0 um (38,658 um2, from `signoff run signoff/output_array.toml`). Its
picture is `doc/output_array_layout.png`, written by `make layout_png`.

The units sit in slots of 15.6 um by 30 um, nine columns by four rows, inside a ring of 30 dummy
units tied to PGND. Main and pre-emphasis groups alternate so that every binary group has its
centroid at the centre of the array, which the script prints as it runs. Each LSB unit is drawn as
two half units at opposite corners of the centre, joined on Metal4.

| Row | Columns -4 to 4 |
|---|---|
| 1.5 | P3 M3 P2 M1 (M0, P0 halves) P1 P2 M3 P3 |
| 0.5 | M3 P3 M2 (centre) M2 P3 M3 |
| -0.5 | M3 P3 M2 (centre) M2 P3 M3 |
| -1.5 | P3 M3 P2 P1 (P0, M0 halves) M1 P2 M3 P3 |

The three by two slots at the centre hold both mirror references and the zero cell, each split
into parts that are placed point-symmetric about the centre, so that their centroids also fall
at the centre. The main reference (1.5 units) is drawn as two stacks of three quarters of a unit,
the pre-emphasis reference (2 units) as four half units like those of the LSB groups, and the
zero cell as two halves. Every part keeps the units' finger widths and device heights, and its
neighbours are units, other parts or the resistor's dummy strips, so the references need no
dummies of their own. The inner nodes of the parts are joined on Metal3 in each row and on
Metal4 between the rows, so LVS sees the schematic's stacks. The 200 ohm rsil unit and its two
dummy strips stand in a column at the middle that spans both rows.

| Centre row | Left to right |
|---|---|
| 0.5 | pre-emphasis half unit, main part, rsil column, zero half, pre-emphasis half unit |
| -0.5 | pre-emphasis half unit, zero half, rsil column, main part, pre-emphasis half unit |

Each slot has a 3 um Metal4 strap for OUT and one for PGND, joined by 10 um Metal5 trunks along
the top and bottom edges. The kit allows 2 mA/um on Metal2 to Metal5, so the trunks carry the full
18.2 mA. The gate and mirror lines run on Metal3 tracks only as far as the last unit of each group,
with a PGND track between the mirror lines and the gate lines.

The reference currents enter on their own Metal5 feeds, which run from the left edge over PGND
bands and drop on Metal4 stubs to the drains of every reference part. Each feed meets its mirror
tracks at one place only, the drains of one part, which are joined to that part's gate. No DC
therefore flows in the tracks, and every unit gate sits at the reference's own gate voltage. Had
each row's 0.44 mA come in along its 0.24 um Metal3 track, the kit's 0.103 ohm per square would
have put about 17 mV between the connector and the centre (an estimate by hand), which at gm/ID 11
moves the unit current by about a fifth. Every path of the reference currents, the zero cell's 1 mA
and their returns stays within the kit's limits at 105 C (1 mA/um on Metal1, 2 mA/um on Metal2 to
Metal5, 0.4 mA a via).

| Path | Current | Drawn |
|---|---|---|
| Reference feed, Metal5 | 0.88 mA (NBM), 0.97 mA (NBP) | 1 um wide |
| Stub to the drains, Metal4 | up to 0.49 mA | 0.8 um wide, four Via3 at each drain pad and four Via4 at the feed |
| Drain strap of a part, Metal2 | up to 0.44 mA | 0.36 um wide, two Via2 to the stub's pad |
| Return of a part to PGND | up to 0.44 mA | the units' tap strip, bands and straps, drawn for 0.6 mA |
| Zero half to the resistor (ZS), Metal2 and Metal4 | 0.5 mA from each half | 0.6 um wide, two Via2 and two Via3 at each step |
| Both ends of the resistor | 1 mA | three Via1 each |

| Port | Metal | Place |
|---|---|---|
| OUT | Metal5 | top trunk |
| PGND | Metal5 | bottom trunk |
| NBM, NBP | Metal5 | left ends of the reference feeds |
| MG0 to MG3, PG0 to PG3, VCAS, VCZ, ZG, ZS | Metal2 | connectors at the left edge, labelled at their lower ends |

`signoff run signoff/output_array.toml` checks the drawn array on its own at the driver's three
corners. Its one row is the one-level change from a 1.0 V to a 0.6 V output at the slow corner,
from the bench `benches/output_array_compliance.sp`, which feeds the array alone through bench
impedances and simulates Magic's extracted netlist. The bench feeds each reference from VDD
through the Norton equivalent of out_bias's cascoded copy (881 uA into NBM and 973 uA into NBP in
that run). The figures below come from `signoff run signoff/output_array.toml -j 2`, which ended
with SIGNOFF PASS.

| Check | Result |
|---|---|
| DRC, kit deck in KLayout | no violation |
| LVS, Magic and netgen | 99 devices and 16 ports match |
| Wiring capacitance, Magic | 2554 fF in all, 54 to 134 fF on each gate line, 670 fF on OUT |
| Mirror line coupling to all gate lines, Magic | 2.0 fF (NBM), 3.5 fF (NBP) |
| One-level change, slow corner, extracted array alone | 0.421% (at most 5%) |
| Planted fault, one pre-emphasis unit drawn as a main unit | caught by LVS |

Magic's netlist holds every finger and dummy as its own device (2325 in all), which made the trim
bench five times slower than the schematic. `make pex` therefore merges its parallel fingers and
drops the devices shorted to one net, keeping every wiring capacitor, and `signoff/led_driver.toml`
takes the array from that netlist through its `extracted` key. The runs below compare it with the
schematic with `signoff sim signoff/led_driver.toml BENCH --corner CORNER -j 1`, the compliance and
trim benches with `--samples 0`, two runs at a time on the shared machine. Each time is that of
the nominal run.

| Bench, corner | Extracted array | Schematic |
|---|---|---|
| compliance, slow | 0.358%, 26 s | 0.358%, 27 s |
| trim, tt | zero level 0.017%, settled in 4.158 us, 2934 points, 106 s | zero level 0.017%, settled in 4.158 us, 2928 points, 91 s |
| link300, tt | eye 69.61%, one level 8.224 mA, core current 3.153 mA, 15353 points, 488 s | eye 69.80%, one level 8.224 mA, core current 3.145 mA, 15451 points, 477 s |

The compliance figures agree to every printed digit because the extraction adds only capacitance.
With the extracted array the 300 Mb/s eye closes by 0.18 points at the typical corner. The link
benches have not been run with it at the slow and fast corners, nor link50 at any corner.
