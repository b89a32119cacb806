* Link run

* complementary data through 200 ohm
bdp dp_source 0 v={vdd} * v(dp_unit)
bdn dn_source 0 v={vdd} * v(dn_unit)
rdp dp_source dp 200
rdn dn_source dn 200

.csparam half_supply={vdd / 2} judged_from={first_bit_s + 127 * bit_s} judged_to={first_bit_s + 254 * bit_s}
.option method=gear
.tran 100n {first_bit_s + 262 * bit_s}
.control
set num_threads=1
save v(light) v(ready) i(vvdd) i(vvddh)
run
meas tran ready_us when v(ready)=$&half_supply rise=1
meas tran idd avg i(vvdd) from=$&judged_from to=$&judged_to
meas tran iddh avg i(vvddh) from=$&judged_from to=$&judged_to
let core_current_ma = -1000 * (idd + iddh)
let ready_time_us = ready_us * 1e6
echo "ready_us = $&ready_time_us"
echo "core_current_ma = $&core_current_ma"
write link.raw v(light)
.endc
