# Bias line bench read levels between time points

The first bias_lines bench took the current into OUT as the bond wire current less the pad's
C dV/dt, with ngspice's deriv, and read the settled levels with `meas avg` over 5 ns. At the typical
corner the run stopped with "out of interval" on every settled level, because the simulator steps
across flat parts of the pattern in tens of nanoseconds and left no point inside the 5 ns. deriv
also printed "ft_polyfit failed" at many points. The fixture now senses the OUT current with a 0 V
source behind the pad, and the bench interpolates every level at fixed instants.
