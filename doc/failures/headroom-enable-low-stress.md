# Headroom detector: VDDH across the string switch and the input with EN low

With EN low the string switch XHS is off, so no current flows in the VDDH divider and every node
of the string rises to VDDH. In `signoff sim signoff/led_driver.toml enable_low --corner fast --at
vddh=3.6 --at temp=85` on the schematic, XHS had 3.60 V from drain to source and from gate to drain,
and the input device XHA had 3.60 V from its gate (the tap) to the substrate. The kit's hv model
allows 3.0 V on each of these pairs (VDS_MAX, VGD_MAX and VGB_MAX in its parameters), and the
process specification rates the thick gate oxide for a 3.3 V supply.

An hv cascode XHSC with its gate at VDD now sits between the string and XHS. With EN low it takes
the drop and holds the drain of XHS about 0.2 V below VDD, and with EN high it is a triode switch
of about 1 kohm against the 2.6 Mohm string. The pair XHA and XHB sits in an isolated p-well
tied to the tail, so the gate of XHA sees the tail node (near VDD) instead of the substrate. The
kit's hv model has no terminal for the isolation junction, so its leakage and capacitance on the
tail are not simulated.

In the same run XHS now has 1.09 V, XHSC 2.51 V from drain to source and XHA 2.28 V from gate to
well. At tt and 85 C with VDDH at 3.6 V the figures are 0.99 V, 2.62 V and 2.40 V. The trip points
of `signoff sim signoff/led_driver.toml headroom --corner tt --at vdd=1.08,1.32` moved by 5 mV at
most (VDDH rise 2.273 V against 2.278 V at VDD 1.08 V).
