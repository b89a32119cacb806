* Core current and zero level with FALL low and high
.param main_code=12 pe_code=13 dly_code=3 fdly_code=7
.param bit_s=3.3333n data_start_s=20n preamble_bits=18 second_bits=163
* FALL rises in the middle of a run of four ones, 2.5 bits before the next falling edge, so that no
* window is open while it switches.
.param fall_switch_bits=152.5

.include $ROOT/benches/output_path.sp

* ready and full speed, FALL raised between the periods
rready high ready 1k
vfall fall_source 0 pwl(0 0 {data_start_s + fall_switch_bits * bit_s} 0 {data_start_s + fall_switch_bits * bit_s + 1n} {vdd})
rfall fall_source fall 1k

* main, pre-emphasis and delay codes through 1 kohm
* FDLY 7 opens the longest falling window, which keeps the zero current on the dump the longest.
vmain0 main0_source 0 {vdd * (floor(main_code / 1) - 2 * floor(main_code / 2))}
vmain1 main1_source 0 {vdd * (floor(main_code / 2) - 2 * floor(main_code / 4))}
vmain2 main2_source 0 {vdd * (floor(main_code / 4) - 2 * floor(main_code / 8))}
vmain3 main3_source 0 {vdd * (floor(main_code / 8) - 2 * floor(main_code / 16))}
vpe0 pe0_source 0 {vdd * (floor(pe_code / 1) - 2 * floor(pe_code / 2))}
vpe1 pe1_source 0 {vdd * (floor(pe_code / 2) - 2 * floor(pe_code / 4))}
vpe2 pe2_source 0 {vdd * (floor(pe_code / 4) - 2 * floor(pe_code / 8))}
vpe3 pe3_source 0 {vdd * (floor(pe_code / 8) - 2 * floor(pe_code / 16))}
vdly0 dly0_source 0 {vdd * (floor(dly_code / 1) - 2 * floor(dly_code / 2))}
vdly1 dly1_source 0 {vdd * (floor(dly_code / 2) - 2 * floor(dly_code / 4))}
vdly2 dly2_source 0 {vdd * (floor(dly_code / 4) - 2 * floor(dly_code / 8))}
vfdly0 fdly0_source 0 {vdd * (floor(fdly_code / 1) - 2 * floor(fdly_code / 2))}
vfdly1 fdly1_source 0 {vdd * (floor(fdly_code / 2) - 2 * floor(fdly_code / 4))}
vfdly2 fdly2_source 0 {vdd * (floor(fdly_code / 4) - 2 * floor(fdly_code / 8))}
rmain0 main0_source main0 1k
rmain1 main1_source main1 1k
rmain2 main2_source main2 1k
rmain3 main3_source main3 1k
rpe0 pe0_source pe0 1k
rpe1 pe1_source pe1 1k
rpe2 pe2_source pe2 1k
rpe3 pe3_source pe3 1k
rdly0 dly0_source dly0 1k
rdly1 dly1_source dly1 1k
rdly2 dly2_source dly2 1k
rfdly0 fdly0_source fdly0 1k
rfdly1 fdly1_source fdly1 1k
rfdly2 fdly2_source fdly2 1k

* PRBS7 data, 296 bits of the running sequence, complementary through 200 ohm
.include $ROOT/build/stimulus/prbs7_300_path.sp
bdp dp_source 0 v={vdd} * v(dp_unit)
bdn dn_source 0 v={vdd} * v(dn_unit)
rdp dp_source dp 200
rdn dn_source dn 200

* data path, output stage and regulator
xreceiver dp dn speed irx data vdd 0 rx_cml
xpulse data dly0 dly1 dly2 fdly0 fdly1 fdly2 speed fall ipg ipf dm win fwin vdd 0 pulse_gen
xpredriver dm win fwin ready main0 main1 main2 main3 pe0 pe1 pe2 pe3 mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3
+ zo zd vdd 0 predriver
xarray out mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs vdd 0 output_array
xamp en iamp vt zs zg vdd 0 zero_amp

* output held at 1.0 V
* The LED and its bond wire are left out, because neither the core current nor the zero cell's
* settled current depends on them, and their ring would set the time step.
vout out 0 1.0

.csparam first_from={data_start_s + preamble_bits * bit_s} first_to={data_start_s + (preamble_bits + 127) * bit_s}
.csparam second_from={data_start_s + second_bits * bit_s} second_to={data_start_s + (second_bits + 127) * bit_s}
.csparam half_supply={vdd / 2} fall_low_at={data_start_s + (second_bits - 20) * bit_s}
.csparam fall_high_at={data_start_s + second_bits * bit_s}
.option method=gear
.tran 100p {data_start_s + (second_bits + 133) * bit_s}
.control
set num_threads=1
save i(vout) i(vvdd) i(vvddh) v(fall)
run
let time_points = length(time)
echo "time_points = $&time_points"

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
let path_current_low_ma = -1000 * (idd_low + iddh_low)
let path_current_high_ma = -1000 * (idd_high + iddh_high)
let core_current_increase_ma = path_current_high_ma - path_current_low_ma
echo "path_current_low_ma = $&path_current_low_ma"
echo "path_current_high_ma = $&path_current_high_ma"
echo "core_current_increase_ma = $&core_current_increase_ma"
let out_current = -i(vout)
write fall_current.raw out_current
.endc
.end
