* Link at 300 Mb/s
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture.sp
.param main_code=12 pe_code=13 dly_code=3 speed=1 fall=0 fdly_code=3
.param bit_s=3.3333n data_start_s=4.7u preamble_bits=18
* The eye at 300 Mb/s is judged at the tolerance of 1 that ngspice sets for XSPICE decks.
.param truncation_tolerance=1

* PRBS7 data
.include $ROOT/build/stimulus/prbs7_300.sp

.include $ROOT/benches/link_run.sp
.end
