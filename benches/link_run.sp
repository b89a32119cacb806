* Link run

* complementary data through 200 ohm
bdp dp_source 0 v={vdd} * v(dp_unit)
bdn dn_source 0 v={vdd} * v(dn_unit)
rdp dp_source dp 200
rdn dn_source dn 200

* judge one PRBS7 period after the preamble
.csparam half_supply={vdd / 2} judged_from={data_start_s + preamble_bits * bit_s}
.csparam judged_to={data_start_s + (preamble_bits + 127) * bit_s} data_start={data_start_s}
.csparam truncation={truncation_tolerance}
.option method=gear
.tran 100n {data_start_s + (preamble_bits + 133) * bit_s}
.control
set num_threads=1

* set the truncation tolerance
* ngspice lowers it from 7 to 1 for the whole deck once an XSPICE device is present (the
* co-simulated search), which more than doubles the time points, unless xtrtol is set.
set xtrtol = $&truncation
save v(light) v(ready) i(vvdd) i(vvddh) i(lbond)
run
let time_points = length(time)
echo "time_points = $&time_points"

* read READY and the core current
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
let idd = 1
let iddh = 1
meas tran idd avg i(vvdd) from=$&judged_from to=$&judged_to
meas tran iddh avg i(vvddh) from=$&judged_from to=$&judged_to
if idd > 0
  echo "error: no core current from VDD"
  quit 1
end
if iddh > 0
  echo "error: no core current from VDDH"
  quit 1
end
let core_current_ma = -1000 * (idd + iddh)
let ready_time_us = ready_us * 1e6
echo "ready_us = $&ready_time_us"
echo "core_current_ma = $&core_current_ma"
write link.raw v(light) i(lbond)
.endc
