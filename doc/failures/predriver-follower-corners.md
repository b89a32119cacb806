# Follower stop level over the corners

The slew stage of the first predriver lifted each switch gate with an nmos follower to about VDD - Vth and then took it on with a weak pmos. The unit switch turns on and off at a gate of 0.55 to 0.7 V at every corner, but VDD - Vth lies above that level at the fast corner and below it at the slow one. On a test deck of the whole driver with the extracted output array, the trim code fixed and pre-emphasis code 0, the gate of main group 3 passed 0.7 V 364 ps after DM rose at the fast corner, 652 ps at tt and 1219 ps at the slow corner, while it passed 0.6 V on the way down 751 to 870 ps after DM fell at all three. The main current was therefore 435 ps wider than the bits at the fast corner, 165 ps wider at tt and 315 ps narrower at the slow corner. In the code sweep of link300 at main code 12 the fast corner's best eye was 66.6% on the schematic.

The follower is gone. Each slew stage is now a weak pmos of about three times the old width and a weak nmos of about twice the old width, so both edges cross the switching level from the rails at rates that move together over the corners. On the same deck the main current came out 10 ps narrower than the bits at the fast corner, 113 ps narrower at tt and 265 ps narrower at the slow corner. The output current edges became faster, about 90 ps rising and 150 ps falling at tt on that deck.
