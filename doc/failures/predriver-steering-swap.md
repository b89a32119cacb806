# Zero cell swap with slow switch gates

The first steering drivers were slew-limited stages as for the unit switches, with a strong pull-up
0.5 um long and a weak pull-down 1 um long, ZO one stage ahead of ZD. The zero_steer bench at tt
(`signoff sim signoff/led_driver.toml zero_steer --corner tt --schematic`) showed both gates near
0.7 V for about 0.3 ns at the start of each window, below the level at which a switch conducts with
its source near 0.35 V. The zero cell's drain fell to 0.215 V, ZS dipped by 28%, and the dump
current reached half the zero level 0.79 ns after the main units had turned off.

With NAND gates that sense the other switch gate, a strong pull-up and still the weak pull-down, ZO
fell 0.46 ns after ZD rose. The zero current left OUT when ZD rose, came back, and left again when
ZO fell. The idle dump cascode's source floats near 0.9 V, and once the dump switch closes, that
charge carries the zero cell for about 0.2 ns, after which the switch to OUT, still on, takes the
current back.

Each switch gate is now driven by a large NAND of the request and the other gate, so each leaves its
on level only after the other has crossed the NAND's threshold and the overlap is one stage (63 to
134 ps at their 50% crossings over the corners). The request passes through a copy of group 0's slew
stage, so that its timing follows the main switch gates. With the same bench the zero current leaves
OUT 15 ps before the main units' fall at tt, 68 ps after it at the slow corner and 80 ps before it
at the fast corner, and ZS is within 0.12% of its settled value one bit after every window.

A threshold stage with a strong pull-down, meant to turn where the unit switches turn off, made the
spread over the corners worse, 114 to 387 ps late, because its weak pull-up slowed every corner and
the slow one most.
