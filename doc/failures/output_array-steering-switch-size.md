# Zero cell switches too narrow when hot

The first steering switches were 96 um wide in 32 fingers. The compliance bench at the slow corner
(`signoff sim signoff/led_driver.toml compliance --corner slow --schematic`) gave 25.7 ohm for the
switch to OUT and 26.0 ohm for the dump switch at -20 C, but 37.7 and 38.2 ohm at 85 C
(`--at temp=85`), above the 30 ohm that a drop of 30 mV at 1 mA allows. The switch's source sits
on the zero cell's drain near 0.35 V, and the wcs silicide resistor puts it higher still when hot,
so the gate at VDD 1.08 V leaves little overdrive while the mobility falls.

Both switches are now 144 um wide in 48 fingers of 3 um. The same runs give 17.5 and 17.7 ohm at
-20 C and 26.0 and 26.3 ohm at 85 C, and 10.3 ohm at tt.

Raising VCZ by the drop, with the 20 kohm rppd resistor under it made 22 kohm, was also run at
85 C. It lifted the zero cell's drain with VCZ, so the switch had less overdrive and its resistance
rose to 29.4 ohm, while the compliance figure stayed at 0.436%. VCZ is therefore unchanged. The
drop is taken by ZG, which sits 0.37 V below VDD at full codes with the trim at its top.
