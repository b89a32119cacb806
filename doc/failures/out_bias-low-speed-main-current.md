# Main current at 50 Mb/s across the corners

The first version of the 50 Mb/s speed turned off one unit of the main reference with SPH and
two thirds of its PMOS copy with SPEED, and left the rest of out_bias as it was. The bench
`benches/compliance_low_speed.sp` runs the trim search itself, so each corner is read at the code
that the trim would find. On the schematic (`signoff sim signoff/led_driver.toml
compliance_low_speed --corner tt,slow,fast --schematic`) it gave 7.14 mA at tt, 6.67 mA at slow
and 7.54 mA at fast, against 7.2 mA within 3%.

Operating points of the same runs split the error into the stages of the mirror chain. The
largest part came from VCAS. At 50 Mb/s the follower carries a quarter of its current, its Vgs
falls by 75 to 100 mV and VCAS rises with it, so the unit sources sat up to 80 mV above the
reference's source, whose cascode drain is NBM. The reference's series device also took its gate
from VCAS while the units' switches see VDD, which put 90 mV between their drops at the slow
corner. The 50 uA copy of IT added 1.5% at fast, where the IT diode at 1.7 uA/um held IT only
66 mV above its cascode's source, so that cascode ran in triode while the copy's did not. The
same stages, read at full speed after the search, gave 6.99 mA at slow and 7.50 mA at fast, so
the spread was there before the speed was added.

The fixes, in order of effect:

| Change | Where |
|---|---|
| XCRS shorts 16 um of the VCAS replica resistor at 50 Mb/s, so VCAS stays within 20 mV of its full-speed level | out_bias |
| The replica resistor is 10 um shorter, so the reference cascodes, with their drains at NBM, stay near saturation at fast | out_bias |
| The main reference's series devices take VDD and SPH, as the units' switches see VDD | output_array |
| The IT diode and its copies run at 5 uA/um, the 50 uA copy's cascode is five of the diode cascode's fingers and VBC is 60 mV higher | out_bias |
| The PMOS copy is 29 fingers at both speeds and 58 more at full speed, so both speeds keep one ratio | out_bias |

The same bench now gives 7.16 mA at tt, 7.11 mA at slow and 7.38 mA at fast. What is left comes
from the three stages of the chain (about 1% each between slow and fast) and from the step of the
trim (the search ends 0.8% and 1.0% above 1 mA at slow and fast), so the fast corner keeps about
0.4% of margin.
