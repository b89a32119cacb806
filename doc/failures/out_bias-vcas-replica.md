# VCAS replica latched low

The first VCAS generator stacked a one-finger hv diode on a narrow lv device whose gate was NBM, so that the lv device ran in triode. In the compliance bench at the slow corner VCAS settled at 0.94 V, the unit cascode source sat at 43 mV and the main current fell 6.5% from a 1.0 V to a 0.6 V output. A low VCAS starves the reference cascode, which raises NBM, which pushes the triode device further on and lowers VCAS again. VCAS is now the hv replica diode over an rppd resistor that carries a 10 uA copy of IT, which puts the unit cascode source near 0.36 V at the slow corner and brings the change down to 0.3%.
