# Operating point with the falling line's sink cut

With the falling line's own sink added, the enable_high bench at the slow corner
(`signoff sim signoff/led_driver.toml enable_high --corner slow --schematic`) stopped with
"Transient op failed, timestep too small" after gmin and source stepping had failed. With FALL
low the series switch to the falling line's diode is open, and with EN low the bias generator's
sink is off as well, so the node between them had no path to any rail but leakage, which is
femtoamperes at ss and -20 C.

An NMOS now holds that node at VSS whenever the falling line is cut. The sink then sits in triode
with no current, and the same run finds its operating point and gives 2.85 V as the largest
drain-source voltage of any hv device in use.
