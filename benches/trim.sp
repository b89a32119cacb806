* Zero-level trim
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture.sp
.param main_code=12 pe_code=13 dly_code=3 speed=1 fall=0 fdly_code=3

* idle data through 200 ohm
vdp dp_source 0 0
vdn dn_source 0 {vdd}
rdp dp_source dp 200
rdn dn_source dn 200

.csparam low_limit={0.3 * vdd} high_limit={0.7 * vdd} half_supply={vdd / 2}
* Raise abstol to 100 pA, because with the default 1 pA the LED diode's iteration failed to
* converge in one mismatch sample at tt, 11 ns before a clock edge of the search. Every current
* that the bench reads is 10 uA or more.
* Shunt every node with 100 Gohm. Without shunts the extracted array with the steering pair
* stopped in the LED diode at 3.596 us at the slow corner with VDD 1.32 V and VDDH 3.0 V, and with
* shunts of 1 Tohm the array drawn for the 48-finger switches stopped there at 3.581 us in mismatch
* sample 4 at tt. They carry 10 pA per volt, six decades below the 10 uA that the bench reads.
.option method=gear abstol=1e-10 rshunt=1e11
.tran 100n 6u
.control
set num_threads=1
save i(lbond) v(xdut.cmp) v(clk) v(ready) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(limit)
run

* check the comparator at every clock edge of the search
* A failed meas keeps the value of the one before, so each result starts from a mark that no
* reading can give and a mark left in place ends the run.
let edge = 0
let unknown = 0
while edge < 58
  let instant = 250n + edge * 100n
  let sample = -1
  meas tran sample find v(xdut.cmp) at=$&instant
  if sample < -0.5
    echo "error: no comparator sample at $&instant s"
    quit 1
  end
  if sample > low_limit
    if sample < high_limit
      let unknown = unknown + 1
      echo "comparator between levels at $&instant s"
    end
  end
  let edge = edge + 1
end

* read when READY rose
let ready_at = -1
meas tran ready_at when v(ready)=$&half_supply rise=1
if ready_at < 0
  echo "error: READY never rose"
  quit 1
end

* read the code found
let code = 0
let weight = 1
foreach node trim0 trim1 trim2 trim3 trim4
  let level = -1
  meas tran level find v($node) at=5.9u
  if level < -0.5
    echo "error: no level of $node at 5.9 us"
    quit 1
  end
  if level > half_supply
    let code = code + weight
  end
  let weight = 2 * weight
end
let limit_level = -1
meas tran limit_level find v(limit) at=5.9u
if limit_level < -0.5
  echo "error: no level of LIMIT at 5.9 us"
  quit 1
end
let limit_flag = limit_level gt half_supply
let ready_us = ready_at * 1e6
echo "trim_code = $&code"
echo "ready_us = $&ready_us"
echo "limit = $&limit_flag"
if unknown > 0
  echo "comparator_unknown = $&unknown"
  echo "the comparator was between logic levels at a clock edge, so no trim figure is given"
else
  write trim.raw i(lbond)
end
let time_points = length(time)
echo "time_points = $&time_points"
.endc
.end
