* Headroom detector trip points

* supplies
* VDDH ramps up and down at 0.1 V/us with OUT held high, then OUT ramps down and up at
* 0.05 V/us with VDDH at 3.0 V. EN falls at the end for the leakage reading.
vvdd vdd 0 {vdd}
vvddh vddh_source 0 pwl(0 0 1u 0 37u 3.6 61u 1.2 62u 3.0)
rvddh vddh_source vddh 0.2
vout out_source 0 pwl(0 1.5 64u 1.5 88u 0.3 112u 1.5)
rout out_source out 1k
ven en_source 0 pwl(0 0 0.5u 0 0.501u {vdd} 113u {vdd} 113.001u 0)
ren en_source en 1k

* detector, loaded by one gate each
xdut en out vddh_ok out_ok vdd vddh 0 headroom
xload_vddh vddh_load vddh_ok vdd 0 sg13g2_buf_1
xload_out out_load out_ok vdd 0 sg13g2_buf_1

.csparam half_supply={vdd / 2} supply={vdd}
.option method=gear
.tran 50n 116u
.control
set num_threads=1
save v(vddh) v(out) v(vddh_ok) v(out_ok) i(vvdd) i(vvddh)
run

* VDDH trip points
meas tran vddh_rise_at when v(vddh_ok)=$&half_supply rise=1
meas tran vddh_fall_at when v(vddh_ok)=$&half_supply fall=1
meas tran vddh_rise find v(vddh) at=$&vddh_rise_at
meas tran vddh_fall find v(vddh) at=$&vddh_fall_at

* OUT trip points
meas tran out_fall_at when v(out_ok)=$&half_supply fall=1 from=63u
meas tran out_rise_at when v(out_ok)=$&half_supply rise=1 from=63u
meas tran out_fall find v(out) at=$&out_fall_at
meas tran out_rise find v(out) at=$&out_rise_at

* flags at low VDDH and with EN low
meas tran low_vddh_flag max v(vddh_ok) from=1u to=15u
meas tran low_out_flag max v(out_ok) from=1u to=6u
meas tran disabled_vddh_flag max v(vddh_ok) from=114u to=116u
meas tran disabled_out_flag max v(out_ok) from=114u to=116u

* supply currents, enabled and disabled
meas tran idd_on avg i(vvdd) from=110u to=112u
meas tran iddh_on avg i(vvddh) from=110u to=112u
meas tran idd_off avg i(vvdd) from=115u to=116u
meas tran iddh_off avg i(vvddh) from=115u to=116u

* report
let vddh_rise_v = vddh_rise
let vddh_fall_v = vddh_fall
let vddh_hysteresis_v = vddh_rise - vddh_fall
let vddh_rise_ratio = vddh_rise / supply
let vddh_fall_ratio = vddh_fall / supply
let out_rise_v = out_rise
let out_fall_v = out_fall
let out_hysteresis_v = out_rise - out_fall
let out_rise_ratio = out_rise / supply
let out_fall_ratio = out_fall / supply
let flags_low = (low_vddh_flag lt half_supply) and (low_out_flag lt half_supply)
let flags_disabled = (disabled_vddh_flag lt half_supply) and (disabled_out_flag lt half_supply)
let i_vdd_ua = -1e6 * idd_on
let i_vddh_ua = -1e6 * iddh_on
let i_vdd_off_na = -1e9 * idd_off
let i_vddh_off_na = -1e9 * iddh_off
if flags_low = 0
  echo "VDDH_OK was high below 1.5 V of VDDH or OUT_OK below 0.5 V, so no trip point is given"
else
  if flags_disabled = 0
    echo "a flag was high with EN low, so no trip point is given"
  else
    echo "vddh_rise_v = $&vddh_rise_v"
    echo "vddh_fall_v = $&vddh_fall_v"
    echo "vddh_hysteresis_v = $&vddh_hysteresis_v"
    echo "vddh_rise_ratio = $&vddh_rise_ratio"
    echo "vddh_fall_ratio = $&vddh_fall_ratio"
    echo "out_rise_v = $&out_rise_v"
    echo "out_fall_v = $&out_fall_v"
    echo "out_hysteresis_v = $&out_hysteresis_v"
    echo "out_rise_ratio = $&out_rise_ratio"
    echo "out_fall_ratio = $&out_fall_ratio"
    echo "i_vdd_ua = $&i_vdd_ua"
    echo "i_vddh_ua = $&i_vddh_ua"
    echo "i_vdd_off_na = $&i_vdd_off_na"
    echo "i_vddh_off_na = $&i_vddh_off_na"
  end
end
let time_points = length(time)
echo "time_points = $&time_points"
.endc
.end
