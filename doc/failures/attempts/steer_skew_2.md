# Steering skew, attempt 2

One of the three attempts at the row fall_steer_skew, after attempt 1.

With the change of attempt 1, the two make-before-break NANDs were widened from 16 to 24 um
(12 fingers) and the two inverters that drive them by one and a half, so that the swap itself takes
less of the path. On a copy with both changes, `signoff sim signoff/led_driver.toml zero_steer
--corner CORNER` gave 17.8 ps at slow and -158.0 ps at fast. The slow figure moved by 118 ps while
the gates moved by about 40 ps, because the current through the bond wire dips below and above the
half level after each swap while the pad and bond wire ring, and a small shift of that dip moves the
crossing by the dip's width. The change was not kept.
