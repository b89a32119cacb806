# Supply ringing slowed every top-level run

The first trim bench at the typical corner ran past its 10-minute limit at 1.8 us of its 6 us. The
1 nH bond wires of the bench and the 29 pF of undamped MIM decoupling formed a resonance near
0.9 GHz with a Q of about 30. Every clock edge and every switching block rang it again, so the
simulator stayed at steps of a few picoseconds for tens of nanoseconds after each edge.

Each decoupling unit now has an rsil resistor in series (32 ohm on the core supply, 24 ohm on the
cascode supply), which damps the loop near sqrt(L/C). A 0.3 us run of the same deck went from
2756 to 850 time points, and the whole trim bench now takes about 75 s. A silicon supply network
has this damping too, from package and grid resistance, so it is kept in the product.
