# Enable edge, attempt 2

One of the three attempts at keeping the headroom string's cascode within 3.0 V at the rising
edge of EN with VDDH 3.6 V (row enable_edge_vds), from the design failure note "Headroom
detector: string cascode at the rising edge of EN". The fix was taken out again.

A 37 fF capacitor on that gate stretched the ramp to about 50 ns and brought XHSC to 2.73 to
2.89 V on the block alone. The VDDH comparator, biased within 20 ns, then read the undischarged
string as VDDH good, LOWH fell with VDDH still on the string, and XHY saw 3.46 V from gate to
source at tt and 3.45 V at fast for about 25 ns.
