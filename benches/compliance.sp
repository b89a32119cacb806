* Output compliance at main code 12
.include $ROOT/benches/output_path.sp

* loads of the data path's bias sinks
xload_rx irx irx vdd vdd sg13_lv_pmos w=18u l=1u ng=2
xload_pg ipg ipg vdd vdd sg13_lv_pmos w=18u l=1u ng=2
xload_pf ipf ipf vdd vdd sg13_lv_pmos w=18u l=1u ng=2

* data held high, window closed, main code 12, pre-emphasis code 13
vdata data 0 {vdd}
vwindow window 0 0
rdm data dm 1k
rwin window win 1k
rready high ready 1k
rmain3 high main3 1k
rmain2 high main2 1k
rmain1 0 main1 1k
rmain0 0 main0 1k
rpe3 high pe3 1k
rpe2 high pe2 1k
rpe1 0 pe1 1k
rpe0 high pe0 1k
vfwin fwin_source 0 0
rfwin fwin_source fwin 1k
xpredriver dm win fwin ready main0 main1 main2 main3 pe0 pe1 pe2 pe3 mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3
+ zo zd vdd 0 predriver

* output stage and regulator
xarray out mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs vdd 0 output_array
xamp en iamp vt zs zg vdd 0 zero_amp

* output through the bond wire and pad
vout led 0 1.0
lbond led out 1n
cpad out 0 1p

.csparam supply={vdd}
.control
set num_threads=1
save i(vout) v(zg) v(zs) v(xarray.zm) v(xarray.zxo) v(xarray.zxd)

* hold the output at 1.0 V, then 0.6 V
op
alter vout dc = 0.6
op

* open the window at 1.0 V, then take the data low
alter vout dc = 1.0
alter vwindow dc = $&supply
op
alter vwindow dc = 0
alter vdata dc = 0
op

* steer the zero cell to its dump
alter vfwin dc = $&supply
op

* report
let i_one_1v0 = -op1.i(vout)
let i_one_0v6 = -op2.i(vout)
let zg_v_1v0 = op1.v(zg)
let zg_v_0v6 = op2.v(zg)
let i_zero_ma_1v0 = -1e3 * op4.i(vout)
let i_main_ma_1v0 = 1e3 * i_one_1v0 - i_zero_ma_1v0
let i_pe_ma_1v0 = -1e3 * op3.i(vout) - 1e3 * i_one_1v0
* read the zero current at 0.6 V from ZS over the nominal 200 ohm
let i_zero_ma_0v6 = 1e3 * op2.v(zs) / 200
let i_main_ma_0v6 = 1e3 * i_one_0v6 - i_zero_ma_0v6
echo "i_one_1v0 = $&i_one_1v0" > one_level.txt
echo "i_one_0v6 = $&i_one_0v6" >> one_level.txt
let i_main_unit_ma = i_main_ma_1v0 / 12
let i_pe_unit_ma = i_pe_ma_1v0 / 13
* The trim sets the zero level, so a part's main current after trim follows this ratio.
let main_to_zero = i_main_ma_1v0 / i_zero_ma_1v0

* read the steering switches at 1.0 V and the zero cell's drain at 0.6 V
let zero_switch_out_ohm = (op4.v(xarray.zxo) - op4.v(xarray.zm)) / (1e-3 * i_zero_ma_1v0)
let zero_switch_dump_ohm = (op5.v(xarray.zxd) - op5.v(xarray.zm)) / (1e-3 * i_zero_ma_1v0)
let zero_source_vds_0v6 = op2.v(xarray.zm) - op2.v(zs)
let i_zero_steered_ua = -1e6 * op5.i(vout)
let i_zero_dump_ma = 1e3 * op5.v(zs) / 200
print zero_switch_out_ohm zero_switch_dump_ohm zero_source_vds_0v6 i_zero_steered_ua i_zero_dump_ma
print zg_v_1v0 zg_v_0v6 i_zero_ma_1v0 i_zero_ma_0v6 i_main_ma_1v0 i_main_ma_0v6 i_pe_ma_1v0 i_main_unit_ma i_pe_unit_ma main_to_zero
.endc
.end
