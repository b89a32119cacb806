# Enable edge, attempt 3

One of the three attempts at keeping the headroom string's cascode within 3.0 V at the rising
edge of EN with VDDH 3.6 V (row enable_edge_vds), from the design failure note "Headroom
detector: string cascode at the rising edge of EN". The fix was taken out again.

A detector that held the decision low until the string bottom fell below VDD less a threshold
kept XHY at 2.52 V, but it moved VDDH_OK past a CLK edge, so READY rose after 4.4 us at tt and at
the slow process, and other capacitor sizes gave 3.06 V on XHSC at the slow process. The margin
depended on the race between the ramp and the string's discharge.
