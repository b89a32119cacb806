* Link at 300 Mb/s, FALL low then high
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture.sp
.param main_code=12 pe_code=13 dly_code=3 speed=1 fall=0 fdly_code=3
.param bit_s=3.3333n data_start_s=4.7u preamble_bits=18 second_bits=163
* FALL rises in the middle of a run of four ones, 2.5 bits before the next falling edge, so that no
* window is open while it switches. The second period starts 10.5 bits later.
.param fall_switch_bits=152.5
* The run keeps the truncation tolerance of 1 that ngspice sets for XSPICE decks. The default of 7
* stopped the trim at the typical corner, and 7 from the end of the trim on stopped at the start of
* the data.
.param truncation_tolerance=1

* PRBS7 data, 296 bits of the running sequence
.include $ROOT/build/stimulus/prbs7_300_fall.sp

* complementary data through 200 ohm
bdp dp_source 0 v={vdd} * v(dp_unit)
bdn dn_source 0 v={vdd} * v(dn_unit)
rdp dp_source dp 200
rdn dn_source dn 200

* judge one PRBS7 period with FALL low and the same bits with FALL high
.csparam half_supply={vdd / 2} data_start={data_start_s}
.csparam first_from={data_start_s + preamble_bits * bit_s} first_to={data_start_s + (preamble_bits + 127) * bit_s}
.csparam second_from={data_start_s + second_bits * bit_s} second_to={data_start_s + (second_bits + 127) * bit_s}
.csparam fall_low_at={data_start_s + (second_bits - 20) * bit_s} fall_high_at={data_start_s + second_bits * bit_s}
.csparam fall_switch_at={data_start_s + fall_switch_bits * bit_s} fall_switch_end={data_start_s + fall_switch_bits * bit_s + 1n}
.csparam supply={vdd} truncation={truncation_tolerance}
.option method=gear
.tran 100n {data_start_s + (second_bits + 133) * bit_s}
.control
set num_threads=1

* raise FALL with a 1 ns edge between the periods
alter @vfall[pwl] = [ 0 0 $&fall_switch_at 0 $&fall_switch_end $&supply ]

* set the truncation tolerance, as the link300 bench does
set xtrtol = $&truncation
save v(light) v(ready) v(fall) i(vvdd) i(vvddh) i(lbond)
run
let time_points = length(time)
echo "time_points = $&time_points"

* read READY
let ready_us = -1
meas tran ready_us when v(ready)=$&half_supply rise=1
if ready_us < 0
  echo "error: READY never rose"
  quit 1
end
if ready_us > data_start
  echo "error: READY rose after the data started, so the preamble was held at the zero level"
  quit 1
end

* check that FALL was low in the first period and high in the second
let fall_low = -1
let fall_high = -1
meas tran fall_low find v(fall) at=$&fall_low_at
meas tran fall_high find v(fall) at=$&fall_high_at
if fall_low < -0.5
  echo "error: no FALL level in the first period"
  quit 1
end
if fall_low > half_supply
  echo "error: FALL was high in the first period"
  quit 1
end
if fall_high < half_supply
  echo "error: FALL was low in the second period"
  quit 1
end

* read the core current of each period
let idd_low = 1
let iddh_low = 1
let idd_high = 1
let iddh_high = 1
meas tran idd_low avg i(vvdd) from=$&first_from to=$&first_to
meas tran iddh_low avg i(vvddh) from=$&first_from to=$&first_to
meas tran idd_high avg i(vvdd) from=$&second_from to=$&second_to
meas tran iddh_high avg i(vvddh) from=$&second_from to=$&second_to
foreach reading idd_low iddh_low idd_high iddh_high
  if $reading > 0
    echo "error: no core current in $reading"
    quit 1
  end
end
let core_current_low_ma = -1000 * (idd_low + iddh_low)
let core_current_ma = -1000 * (idd_high + iddh_high)
let core_current_increase_ma = core_current_ma - core_current_low_ma
let ready_time_us = ready_us * 1e6
echo "ready_us = $&ready_time_us"
echo "core_current_low_ma = $&core_current_low_ma"
echo "core_current_ma = $&core_current_ma"
echo "core_current_increase_ma = $&core_current_increase_ma"
write link.raw v(light) i(lbond)
.endc
.end
