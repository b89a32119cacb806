# Slow switch gates moved the output edges

The output current edges were set to about 250 ps by weakening the last inverter of each group. On
a test deck of the output path at tt the current then rose about 170 ps later than it fell, and
about 600 ps later at the slow corner, because a unit only conducts when its switch gate is within
about 0.3 V of VDD, which a weak pull-up reaches late. A follower from VDD now lifts the gate quickly
to about VDD - Vth, and the weak inverter only takes it through the switching region.

The first slew stage used narrow devices of 0.15 to 0.9 um at the shortest length. The predriver
bench at tt (`signoff sim signoff/led_driver.toml predriver --corner tt`) gave 213 ps of skew between
the falling gates of group 0 and group 3. The pull-downs are now 1 um long and made of fingers near
0.4 um in every group, so that they track over the corners, and the skew is 15 ps at tt, 45 ps at
the slow corner and 30 ps at the fast corner.

The output current still rises later than it falls at the slow corner and earlier at the fast corner,
because the switching region moves with VDD and the threshold while the gate slews slowly through it.
For the same reason the edge rate spreads over the corners: the bias_lines bench gives 20 to 80%
rises of 237 ps at tt, 373 ps at the slow corner and 104 ps at the fast corner, and falls of 221, 242
and 251 ps.

The follower was later removed, because its stop level moved the turn-on instant over the corners (see the note "Follower stop level over the corners").
