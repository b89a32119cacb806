* Driver enabled, trimmed and switching at full codes
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture.sp
.param main_code=15 pe_code=15 dly_code=3 speed=1 fall=0 fdly_code=3

* PRBS7 data through 200 ohm
.include $ROOT/build/stimulus/prbs7_300.sp
bdp dp_source 0 v={vdd} * v(dp_unit)
bdn dn_source 0 v={vdd} * v(dn_unit)
rdp dp_source dp 200
rdn dn_source dn 200

.csparam supply={vdd} half_supply={vdd / 2}
.option method=gear
.tran 100n 5u
.control
set num_threads=1
save all i(lbond)

* take EN low after 60 bits of data
alter @ven[pwl] = [ 0 0 200e-9 0 201e-9 $&supply 4.7e-6 $&supply 4.701e-6 0 ]
run

* list the flattened devices for the stress reading
listing e > enable_high_devices.txt

* check that the trim completed 30 bits before EN falls
let ready_at = -1
meas tran ready_at when v(ready)=$&half_supply rise=1
if ready_at < 0
  echo "error: READY never rose, so the driver was not in use"
  quit 1
end
if ready_at > 4.6e-6
  echo "error: READY rose less than 30 bits before EN fell"
  quit 1
end
let ready_us = ready_at * 1e6
echo "ready_us = $&ready_us"
write enable_high.raw
let time_points = length(time)
echo "time_points = $&time_points"
.endc
.end
