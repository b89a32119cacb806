# Window range and the bias sink at low speed

The first pulse generator used 4.1 fF unit capacitors and no fixed load, and the pulse_gen bench at the typical corner gave windows of only 0.33 to 1.75 ns. A 1.8 um unit (about 5.1 fF) and two fixed units on every stage moved the range to 0.82 to 2.86 ns. The same version cut the bias with a series switch at IB, which left the bench's ideal 10 uA sink with no path at low speed. The diode now stays on IB and a clamp pulls IB to VDD at low speed, so the sink current is the only current drawn with the delay line off.
