# Link bench stopped at a data edge

The first link300 run at the typical corner stopped with "timestep too small" at 4.137 us, at the
start of a data edge, naming the LED diode. Its data came from an XSPICE filesource, which
interpolates between the points of a file but sets no breakpoints at the corners of the 100 ps
edges. The data now comes from two PWL voltage sources in a generated include file
(`measure/prbs.py`), whose corners are breakpoints, and the same run completed. The cause was not
isolated further than this exchange.
