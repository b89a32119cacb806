* Window range over mismatch
* The DLY and FDLY codes 0, 3, 4 and 7 that the mismatch rows read, and no 50 Mb/s run.
.param full_sweep=0 fall_sweep=1
.include $ROOT/benches/pulse_gen_body.sp
.end
