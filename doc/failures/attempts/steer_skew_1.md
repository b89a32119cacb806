# Steering skew, attempt 1

One of the three attempts at the row fall_steer_skew: the zero current leaving OUT within 100 ps of
the main units' fall, 50% crossings of the current through the bond wire from the data edge.

On the extracted array with the 48-finger steering switches, `signoff sim signoff/led_driver.toml
zero_steer --corner CORNER` gave -40.8 ps at tt, 184.8 ps at slow and -115.2 ps at fast. The same
bench at slow with `--schematic` gave 53.9 ps, so the extracted array moves the slow corner by
131 ps; the gates ZD and ZO switch within 1 ps of the schematic run, and the difference is in the
OUT current after them.

The request to the steering drivers was advanced: the gate load XLZ on the request's slew node was
removed and that slew stage's pull-down doubled (wn 1.48 um in 4 fingers). On a copy with
that change, the same bench gave 136.2 ps at slow and -164.7 ps at fast: both corners moved earlier,
the fast one past its bound. The change was not kept.
