* LED step response
.include led.sp
.param temperature=27
.temp {temperature}

* supply and current steps
vanode anode 0 3.3
xled anode cathode light led
iout cathode 0 pwl(0 1m 5n 1m 5.1n 8.2m 30n 8.2m 30.1n 1m 33.33n 1m 33.43n 8.2m 60n 8.2m)

.tran 5p 60n
.control
set num_threads=1
run
let vled = v(anode) - v(cathode)
meas tran v_led_8ma find vled at=29n
meas tran light_zero find v(light) at=4.9n
meas tran light_one find v(light) at=29.9n
meas tran light_single_zero find v(light) at=33.4n
meas tran t_63 trig at=5.05n targ v(light) val={0.1 + 0.632 * 0.72} rise=1
let residue_pct = 100 * (light_single_zero - light_zero) / (light_one - light_zero)
let tau_ns = t_63 * 1e9
echo "v_led_8ma = $&v_led_8ma"
echo "tau_ns = $&tau_ns"
echo "single_zero_residue_pct = $&residue_pct"
.endc
.end
