# Headroom detector: current and glitch while disabled

The first headroom block pulled the VDDH comparator's output to VSS with EN low. With the tap at
VDDH, that completed a path from the PMOS mirror diode through both hv input devices to the
pulldown, as in the earlier out_bias comparator, and the block drew 53 uA from VDD with EN low
(`signoff sim signoff/led_driver.toml headroom --corner tt`, schematic). Pulling the output up
instead removed the path, but VDDH_OK then read high for about 20 ns after EN rose with VDDH at
0 V, at every corner and at VDD 1.08 V and 1.32 V. The tap now drives the output side of the pair,
so the state held while disabled is the one that reads VDDH low, and the bench fails if either
flag is high below 1.5 V of VDDH.
