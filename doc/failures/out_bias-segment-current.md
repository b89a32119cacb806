# Segment currents above their codes

The compliance bench at the typical corner on the schematic (`signoff sim signoff/led_driver.toml
compliance --corner tt`) gave 7.51 mA of main current at OUT = 1.0 V and trim code 14, 4.3% above
7.2 mA. Three errors added up. The copy IT of the trim current was 1.1% above the DAC current that
sets the zero level. The PMOS copy into NBM ran at a source-drain voltage of 0.71 V against 0.46 V
on its diode, which gave 2% more current. The one-finger reference sat at a lower drain voltage
than the unit source devices, which gave 0.9% more.

The PMOS copies are now cascoded at the drain voltage of their diode, and each reference is a
stack of whole unit fingers at the unit's current density. The last step is the finger count of the
copies, 88 for the main reference and 97 for the pre-emphasis one, which puts the main current at
7.20 mA and the pre-emphasis current, read with the window held open, at 6.47 mA at code 14 in the
same bench. Code 14 is the code that the trim bench finds at tt.
