# Enable edge, attempt 1

One of the three attempts at keeping the headroom string's cascode within 3.0 V at the rising
edge of EN with VDDH 3.6 V (row enable_edge_vds), from the design failure note "Headroom
detector: string cascode at the rising edge of EN". The fix was taken out again.

A weak pull-up on the switch gate alone ramped it over about 6 ns and left XHSC at 3.04 V at tt.
