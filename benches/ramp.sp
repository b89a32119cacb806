* Trim with VDDH held low after enable
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture_core.sp
.param main_code=12 pe_code=13 dly_code=3 speed=1 fall=0 fdly_code=3

* VDDH and the LED on one board rail
* A normal start at the corner's VDDH comes first. EN then falls, VDDH drops to 1.0 V, and EN
* rises again with VDDH held at 1.0, 1.5, 2.0 and 2.5 V for 6 us each before it reaches 3.0 V.
vvddh vddh_source 0 pwl(0 {vddh} 6.1u {vddh} 6.3u 1.0 13u 1.0 13.1u 1.5 19u 1.5 19.1u 2.0
+ 25u 2.0 25.1u 2.5 31u 2.5 31.1u 3.0)
rrail vddh_source board_rail 0.2
rvddh board_rail vddh_wire 0.2
lvddh vddh_wire vddh 1n
xled board_rail cathode light led
lbond out cathode 1n
cpad out 0 1p
iref 0 iref 10u

* idle data through 200 ohm
vdp dp_source 0 0
vdn dn_source 0 {vdd}
rdp dp_source dp 200
rdn dn_source dn 200

.csparam half_supply={vdd / 2} supply={vdd}
.option method=gear
.tran 100n 38u
.control
set num_threads=1
save i(lbond) v(out) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

* enable twice
alter @ven[pwl] = [ 0 0 200n 0 201n $&supply 6u $&supply 6.001u 0 7u 0 7.001u $&supply ]
run

* read both codes
* A failed meas keeps the value of the one before, so each reading starts from a mark that no
* reading can give and a mark left in place ends the run.
let normal_code = 0
let ramp_code = 0
let weight = 1
foreach node trim0 trim1 trim2 trim3 trim4
  let normal_level = -1
  let ramp_level = -1
  meas tran normal_level find v($node) at=5.9u
  meas tran ramp_level find v($node) at=37.9u
  if normal_level < -0.5
    echo "error: no level of $node at 5.9 us"
    quit 1
  end
  if ramp_level < -0.5
    echo "error: no level of $node at 37.9 us"
    quit 1
  end
  if normal_level > half_supply
    let normal_code = normal_code + weight
  end
  if ramp_level > half_supply
    let ramp_code = ramp_code + weight
  end
  let weight = 2 * weight
end
let code_difference = abs(ramp_code - normal_code)

* find when the second search completed
let ramp_ready_at = -1
meas tran ramp_ready_at when v(ready)=$&half_supply rise=1 from=7u
if ramp_ready_at < 0
  echo "error: READY never rose after the second enable"
  quit 1
end
meas tran out_at_ready find v(out) at=$&ramp_ready_at
meas tran zero_current avg i(lbond) from=37.7u to=37.9u
let ready_after_3v0_us = (ramp_ready_at - 31u) * 1e6
let out_at_ready_v = out_at_ready
let zero_error_pct = 100 * (abs(zero_current) / 1m - 1)
let time_points = length(time)
echo "normal_code = $&normal_code"
echo "ramp_code = $&ramp_code"
echo "code_difference = $&code_difference"
echo "ready_after_3v0_us = $&ready_after_3v0_us"
echo "out_at_ready_v = $&out_at_ready_v"
echo "zero_error_pct = $&zero_error_pct"
echo "time_points = $&time_points"
.endc
.end
