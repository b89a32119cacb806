# Parameters in the control section of the trim bench

The first trim bench at the typical corner gave no figure, because its `meas ... when
v(ready)={vdd / 2}` found nothing. Braced parameters are expanded in the netlist but not inside
`.control`, so the comparator check and the code readout compared against an undefined vector. The
benches now pass the levels and windows they need through `.csparam`, and the same run gave its
figures.
