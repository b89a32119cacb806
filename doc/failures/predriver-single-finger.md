# Group 3 rise with single-finger buffers

The first predriver drew each final inverter as one finger, up to 48 um wide. In the predriver bench at the typical corner the group 3 gate rose in 98 to 109 ps and reached mid-swing 46 to 62 ps after group 0, although every stage had the same fanout as in the smaller groups. Splitting the wide devices into fingers of 4 um (ng = 4 for the nmos and 8 for the pmos of group 3) brought the group 3 rise to 47 ps and the skew between groups to 12 ps.
