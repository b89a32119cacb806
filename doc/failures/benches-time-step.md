# Output step capped the time step of long benches

ngspice caps its internal step at the output step of `.tran` when that is the smaller of the two.
With `.tran 10p 6u` the trim bench took one point every 10 ps for the whole 6 us, which acts as a
global maximum step. The long benches now give an output step of 100 ns and leave the step to
the truncation error control, which still places points densely on every edge.
