* Window width against delay code
* Every DLY and FDLY code, and both windows held low at 50 Mb/s.
.param full_sweep=1 fall_sweep=1
.include $ROOT/benches/pulse_gen_body.sp
.end
