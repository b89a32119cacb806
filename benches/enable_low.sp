* Driver held disabled at the top of the cascode supply
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture.sp
.param main_code=15 pe_code=15 dly_code=3 speed=1 fall=0 fdly_code=3

* data held high through 200 ohm
vdp dp_source 0 {vdd}
vdn dn_source 0 0
rdp dp_source dp 200
rdn dn_source dn 200

.option method=gear
.tran 10n 1u
.control
set num_threads=1
save all i(lbond)

* hold EN low for the whole run
alter @ven[pwl] = [ 0 0 1 0 ]
run

* list the flattened devices for the stress reading
listing e > enable_low_devices.txt

* read the current into OUT
meas tran out_current avg i(lbond) from=0.5u to=1u
let i_out_ua = -1e6 * out_current
echo "i_out_ua = $&i_out_ua"
write enable_low.raw
let time_points = length(time)
echo "time_points = $&time_points"
.endc
.end
