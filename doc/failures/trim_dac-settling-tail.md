# Trim DAC: slow tail after an MSB step

In the trim_dac bench at the typical corner, VT needed about 100 ns to settle within an eighth of a step after the code went from 0 to 16, although the 20 kohm resistor alone settles in 50 ns. The drains of the switched cells swung by 0.2 V and coupled through their gate-drain capacitance into the mirror line, whose 16 pF recovers through the 10 uA diode with a time constant near 110 ns. A PMOS cascode with its gate at VSS in each cell of the VT side keeps the source devices' drains still, and the step now settles in 60 ns at all three corners.

An earlier version also had a series PMOS switch between the bias diode and IB. At the slow corner it could not pass 10 uA, and the bench's bias sink pulled IB below ground, so the switch was removed and a pull-up on the mirror line alone turns the DAC off.
