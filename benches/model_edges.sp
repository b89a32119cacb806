* Output edges, data path delay and output capacitance
.param main_code=12 pe_code=0 dly_code=3 speed=1 bit=3.3333n edge=100p

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* enable, speed, ready and trim code 14 with the half step through 1 kohm
vhigh high 0 {vdd}
ren high en 1k
rspeed high speed 1k
rready high ready 1k
rtrim1 high trim1 1k
rtrim2 high trim2 1k
rtrim3 high trim3 1k
rhalf high half 1k
rtrim0 0 trim0 1k
rtrim4 0 trim4 1k

* main, pre-emphasis and delay codes through 1 kohm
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

* falling mode off
rfall 0 fall 1k
rfdly0 high fdly0 1k
rfdly1 high fdly1 1k
rfdly2 0 fdly2 1k

* four ones and four zeros, complementary through 200 ohm
vdp dp_source 0 pulse(0 {vdd} {3 * bit} {edge} {edge} {4 * bit - edge} {8 * bit})
vdn dn_source 0 pulse({vdd} 0 {3 * bit} {edge} {edge} {4 * bit - edge} {8 * bit})
rdp dp_source dp 200
rdn dn_source dn 200

* bias, trim current and target
xbias en irx ipg ipf iob idac iamp icmp vdd 0 bias_gen
xdac en idac trim0 trim1 trim2 trim3 trim4 half vt it vdd 0 0 trim_dac
xoutbias en speed iob it zs vcas vcz nbm nbp sph vdd vddh 0 0 out_bias
xload_cmp icmp icmp vdd vdd sg13_lv_pmos w=18u l=1u ng=2

* data path, output stage and regulator
xreceiver dp dn speed irx data vdd 0 rx_cml
xpulse data dly0 dly1 dly2 fdly0 fdly1 fdly2 speed fall ipg ipf dm win fwin vdd 0 pulse_gen
xpredriver dm win fwin ready main0 main1 main2 main3 pe0 pe1 pe2 pe3 mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3
+ zo zd vdd 0 predriver
xarray out mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs vdd 0 output_array
xamp en iamp vt zs zg vdd 0 zero_amp

* output held at 1.0 V through the bond wire and pad
vout led 0 dc 1.0 ac 1
lbond led out 1n
cpad out 0 1p

.csparam rise_at={11 * bit + edge / 2} fall_at={15 * bit + edge / 2} bit={bit} stop_at={19 * bit}
.option method=gear
.control
set num_threads=1
save i(vout)

* second period of the pattern, after the first has settled the bias lines
tran 20p $&stop_at
let time_points = length(time)
echo "time_points = $&time_points"
let current = -i(vout)
let zero_from = rise_at - bit
let one_from = fall_at - bit
meas tran zero_level avg current from=$&zero_from to=$&rise_at
meas tran one_level avg current from=$&one_from to=$&fall_at
let step = one_level - zero_level
if step < 1e-3
  echo "error: the output current did not step"
  quit 1
end
let low_mark = zero_level + 0.2 * step
let middle_mark = zero_level + 0.5 * step
let high_mark = zero_level + 0.8 * step
meas tran rise_low when current=$&low_mark rise=1 from=$&rise_at
meas tran rise_middle when current=$&middle_mark rise=1 from=$&rise_at
meas tran rise_high when current=$&high_mark rise=1 from=$&rise_at
meas tran fall_high when current=$&high_mark fall=1 from=$&fall_at
meas tran fall_middle when current=$&middle_mark fall=1 from=$&fall_at
meas tran fall_low when current=$&low_mark fall=1 from=$&fall_at
let out_rise_ps = (rise_high - rise_low) * 1e12
let out_fall_ps = (fall_low - fall_high) * 1e12
let path_rise_ps = (rise_middle - rise_at) * 1e12
let path_fall_ps = (fall_middle - fall_at) * 1e12
let zero_ma = zero_level * 1e3
let one_ma = one_level * 1e3
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "path_rise_ps = $&path_rise_ps"
echo "path_fall_ps = $&path_fall_ps"
echo "zero_ma = $&zero_ma"
echo "one_ma = $&one_ma"

* output capacitance at 100 MHz with the data low, less the pad
ac lin 1 100meg 100meg
let c_total = imag(i(vout)) / (2 * pi * 100e6)
let c_out_pf = (abs(c_total) - 1e-12) * 1e12
echo "c_out_pf = $&c_out_pf"
.endc
.end
