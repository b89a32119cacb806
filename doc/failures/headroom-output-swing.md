# Headroom detector: swing of the VDDH comparator

After its inputs were swapped, the VDDH comparator's output fell only to its tail node, 0.58 V at
the fast corner with VDD 1.32 V, and the inverter after it never switched. VDDH_OK stayed low up to
3.6 V in `signoff sim signoff/led_driver.toml headroom --corner fast --at vdd=1.32` on the
schematic. A second stage now restores full swing, a copy of the mirror diode working against half
the tail current, whose balance point tracks the diode rather than an inverter threshold.

The first version of that stage named its output H2, which is also a node of the VDDH divider. The
stage then drove the divider, the tap sat at 0.70 of VDDH, and the flag stayed high down to 1.3 V of
VDDH at every corner. The node was renamed.
