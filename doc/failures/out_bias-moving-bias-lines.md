# Mirror lines and cascode bias moved with the data

In the first cut the output current depended on the bits before it. The bias_lines bench at the
typical corner on the schematic (`signoff sim signoff/led_driver.toml bias_lines --corner tt`, read
from its raw file) gave a main current of 7.8 mA one bit after a rising edge that follows a long run
of zeros, 8.7 mA eight bits later and 7.6 mA at the end of 48 ones. NBM rose from 0.486 V to 0.533 V
one bit after the edge, VCAS fell from 1.23 V to 0.96 V and swung between 0.78 V and 1.51 V over
the pattern, and VCZ moved by 25 mV.

There were three causes.

- Each mirror reference was one sixteenth of a unit, so NBM and NBP were held by a diode of several
  kilohms against the gates of sixteen units. When a unit switch opens, its source device leaves
  triode and pushes charge into the mirror line, and the line took about 15 ns to recover.
- VCAS was set by 10 uA through a 40 kohm replica against the gates of 32 hv cascodes, a time
  constant of about 300 ns. The cascodes draw about 0.9 pC from it at every rising edge and return
  it at the falling one. The references share VCAS, so its dip also lifted NBM.
- The VCAS replica was referred to VSS while the unit sources sit on PGND.

The main reference is now one and a half units (880 uA) and the pre-emphasis one two units
(970 uA), which holds each mirror line near 100 ohm. Their copies are cascoded PMOS mirrors whose
gate lines (PD, VPC, VPP) are decoupled to VDD, because the line PD otherwise followed the VDD bounce
and moved every unit current for tens of nanoseconds. VCAS comes from an hv follower with a 400 uA
sink and 22 pF to PGND, and its replica is referred to PGND. VCZ has 5 pF to ZS.

With these changes the same bench gives, at tt, a main current 0.15% above its settled value one
bit after a rising edge with the pre-emphasis off, and a window current within 0.84% of the window
after a long run of zeros. The slow and fast corners give 0.20% and 0.25% for the main current and
0.75% and 0.73% for the window. With the window on, the main current one bit later is 0.82% high at
tt and 1.85% at the slow corner, where the window of DLY code 3 lasts 2.4 ns and the turn-off tail
of its own units is still flowing. That tail comes from the unit cascodes and not from the bias
lines, and the slow corner needs a shorter code.

Three versions on the way did not work. A one-unit reference, tried on a test deck of the output
path alone, left the main current about 1.05% high one bit after the edge at tt. At the fast corner
the window current first read 1.2% apart between windows. Part of that was the bench, whose samples
at 0.6 to 1.0 ns after the edge reached the end of the 1.55 ns window, and part the mirror line, so
the pre-emphasis reference went to two units and the samples to 0.5 to 0.9 ns. The pass device that
gates three quarters of the VCAS sink was first an NMOS, which at the slow corner could not pass the
0.95 V of its gate line, and the sink ran at 264 uA instead of 350 uA (operating point of the output
path fixture). It is now a PMOS.
