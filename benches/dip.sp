* VDDH dip after trim with the reference removed
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture_core.sp
.param main_code=12 pe_code=13 dly_code=3 speed=1 fall=0 fdly_code=3

* VDDH and the LED on one board rail through 15 ohm
* The source ramps over 1 us to 1.70 x VDD, below the falling trip of 1.83 x VDD, stays there
* for 0.5 us and ramps back. The slow ramps hold the rail near each trip point while the LED
* load steps.
vvddh vddh_source 0 pwl(0 {vddh} 5.5u {vddh} 6.5u {1.70 * vdd} 7u {1.70 * vdd} 8u {vddh})
rrail vddh_source board_rail 15
rvddh board_rail vddh_wire 0.2
lvddh vddh_wire vddh 1n
xled board_rail cathode light led
lbond out cathode 1n
cpad out 0 1p

* reference removed after READY
iref 0 iref pwl(0 10u 5u 10u 5.01u 0)

* data held high through 200 ohm
vdp dp_source 0 {vdd}
vdn dn_source 0 0
rdp dp_source dp 200
rdn dn_source dn 200

.csparam half_supply={vdd / 2}
* Shunt every node with 1 Tohm, 1 pA per volt, as the trim bench does: without the shunts the
* operating point at the slow corner failed in the LED diode on the array drawn for the 48-finger
* steering switches, after gmin and source stepping.
.option method=gear rshunt=1e12
.tran 100n 10u
.control
set num_threads=1
save i(lbond) v(xdut.zs) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(board_rail)
run

* count READY falls, sampled between clock edges
* A failed meas keeps the value of the one before, so each reading starts from a mark that no
* reading can give and a mark left in place ends the run.
let falls = 0
let previous = 1
let cycle = 0
while cycle < 53
  let instant = 4.7u + cycle * 100n
  let ready_level = -1
  meas tran ready_level find v(ready) at=$&instant
  if ready_level < -0.5
    echo "error: no READY sample at $&instant s"
    quit 1
  end
  let level = ready_level gt half_supply
  if previous > level
    let falls = falls + 1
  end
  let previous = level
  let cycle = cycle + 1
end

* read the code before the dip and after recovery
let code_before = 0
let code_after = 0
let weight = 1
foreach node trim0 trim1 trim2 trim3 trim4
  let before_level = -1
  let after_level = -1
  meas tran before_level find v($node) at=5.4u
  meas tran after_level find v($node) at=9.9u
  if before_level < -0.5
    echo "error: no level of $node before the dip"
    quit 1
  end
  if after_level < -0.5
    echo "error: no level of $node after recovery"
    quit 1
  end
  if before_level > half_supply
    let code_before = code_before + weight
  end
  if after_level > half_supply
    let code_after = code_after + weight
  end
  let weight = 2 * weight
end

* compare the zero and one levels
* The zero cell's current is read from ZS, because the one level flows through the LED as well.
meas tran zs_before avg v(xdut.zs) from=5.2u to=5.4u
meas tran zs_after avg v(xdut.zs) from=9.7u to=9.9u
meas tran one_before avg i(lbond) from=5.2u to=5.4u
meas tran one_after avg i(lbond) from=9.7u to=9.9u
meas tran rail_low min v(board_rail) from=6.5u to=7u
meas tran ready_before find v(ready) at=5.4u
meas tran ready_after find v(ready) at=9.9u
let code_change = abs(code_after - code_before)
let zero_change_pct = 100 * abs(zs_after / zs_before - 1)
let one_change_pct = 100 * abs(one_after / one_before - 1)
let one_level_ma = 1e3 * abs(one_before)
let rail_low_v = rail_low
let ready_held = (ready_before gt half_supply) and (ready_after gt half_supply)
let time_points = length(time)
if ready_held = 0
  echo "READY was low before the dip or after recovery, so no dip figure is given"
else
  echo "ready_falls = $&falls"
  echo "code_before = $&code_before"
  echo "code_change = $&code_change"
  echo "zero_change_pct = $&zero_change_pct"
  echo "one_change_pct = $&one_change_pct"
  echo "one_level_ma = $&one_level_ma"
  echo "rail_low_v = $&rail_low_v"
end
echo "time_points = $&time_points"
.endc
.end
