* Trim with VDDH arriving after enable
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture_core.sp
.param main_code=12 pe_code=13 dly_code=3 speed=1 fall=0 fdly_code=3

* VDDH and the LED on one board rail, arriving 5 us after EN
vvddh vddh_source 0 pwl(0 0 5.2u 0 5.4u {vddh})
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

.csparam half_supply={vdd / 2}
.option method=gear
.tran 100n 11u
.control
set num_threads=1
save i(lbond) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
run

* last entry into the 4% band after VDDH starts to rise
let band_error = abs(abs(i(lbond)) / 1m - 1)
meas tran band_entry when band_error=0.04 cross=last from=5.2u
meas tran final_error max band_error from=10.6u to=11u
meas tran zero_current avg i(lbond) from=10.8u to=11u
meas tran ready_at when v(ready)=$&half_supply rise=1 from=5.2u

* read the code found
* A failed meas keeps the value of the one before, so each reading starts from a mark that no
* reading can give and a mark left in place ends the run.
let code = 0
let weight = 1
foreach node trim0 trim1 trim2 trim3 trim4
  let level = -1
  meas tran level find v($node) at=10.9u
  if level < -0.5
    echo "error: no level of $node at 10.9 us"
    quit 1
  end
  if level > half_supply
    let code = code + weight
  end
  let weight = 2 * weight
end
let band_us = (band_entry - 5.2u) * 1e6
let ready_us = (ready_at - 5.2u) * 1e6
let zero_error_pct = 100 * (abs(zero_current) / 1m - 1)
let time_points = length(time)
if final_error > 0.04
  echo "the zero level ends outside the 4% band, so no band time is given"
else
  echo "band_us = $&band_us"
end
echo "ready_us = $&ready_us"
echo "zero_error_pct = $&zero_error_pct"
echo "trim_code = $&code"
echo "time_points = $&time_points"
.endc
.end
