# Notch on the mirror reference's drain riser

The first drawn array failed DRC with two M2.b markers (Metal2 space or notch under 0.21 um) on
the riser that joins the reference cascode's drain to its mirror gate and track (`signoff run
signoff/output_array.toml --only drc,lvs`, drawn layout). The riser was 0.36 um wide while the via
pads on it were 0.38 um, and two pads 0.05 um apart left steps of 0.01 um that the kit's deck reads
as a notch. Every riser that carries via pads is now as wide as the pads, and the deck finds
nothing.
