* Link at 50 Mb/s
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture.sp
.param main_code=12 pe_code=13 dly_code=3 speed=0 fall=0 fdly_code=3
.param bit_s=20n data_start_s=4.7u preamble_bits=16
* The default tolerance of 7 moved the eye at tt by 0.01 points and the core current by under 0.1%.
.param truncation_tolerance=7
* A current tolerance of 1 nA, four decades below the 10 uA reference and ten times the other
* benches': at 100 pA ngspice stops in the LED's diode during the search at some corners (design
* failure note on that diode).
.option abstol=1e-9

* PRBS7 data
.include $ROOT/build/stimulus/prbs7_50.sp

.include $ROOT/benches/link_run.sp
.end
