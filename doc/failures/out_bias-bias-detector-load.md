# Bias detector load held the output bias off at high VDD

At VDD 1.32 V and VDDH 3.0 V the trim bench at the typical and slow corners ended with no zero
current, the code at 31 and LIMIT high. out_bias enables VCAS, VCZ and IT only while a 2 uA copy of
IB outruns a load, and that load was two 20 um devices in series with their gates at VDD. Its
current grows as the square of VDD. An operating-point sweep of the load alone gave 1.0 to 3.0 uA at
1.32 V over the three corners from -20 to 85 C, so BIASOK settled at 0.58 V and the output bias
stayed off.

The load is now four such devices in series, 0.26 to 0.75 uA over the same sweep, under half of
the smallest copy of IB. `signoff sim signoff/led_driver.toml trim --corner tt,slow --samples 0
--at vdd=1.32 --at vddh=3.0` on the schematic then gave a zero-level error of 1.03% at tt and
0.32% at slow, with the settle time at 4.16 us at both.
