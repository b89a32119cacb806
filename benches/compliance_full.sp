* Output compliance at full codes
.include $ROOT/benches/output_path.sp

* loads of the data path's bias sinks
xload_rx irx irx vdd vdd sg13_lv_pmos w=18u l=1u ng=2
xload_pg ipg ipg vdd vdd sg13_lv_pmos w=18u l=1u ng=2
xload_pf ipf ipf vdd vdd sg13_lv_pmos w=18u l=1u ng=2

* data held high, window held open, main and pre-emphasis codes 15
rdm high dm 1k
rwin high win 1k
rready high ready 1k
rmain3 high main3 1k
rmain2 high main2 1k
rmain1 high main1 1k
rmain0 high main0 1k
rpe3 high pe3 1k
rpe2 high pe2 1k
rpe1 high pe1 1k
rpe0 high pe0 1k
rfwin 0 fwin 1k
xpredriver dm win fwin ready main0 main1 main2 main3 pe0 pe1 pe2 pe3 mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3
+ zo zd vdd 0 predriver

* trim code 31 with the half step
* The output path ties TRIM0 and TRIM4 low through 1 kohm. Those ties are opened in the control
* section, and these resistors pull both bits high.
rtrim0_top high trim0 1k
rtrim4_top high trim4 1k

* output stage and regulator
xarray out mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs vdd 0 output_array
xamp en iamp vt zs zg vdd 0 zero_amp

* output through the bond wire and pad
vout led 0 1.0
lbond led out 1n
cpad out 0 1p

.control
set num_threads=1
save i(vout) v(zg) v(zs) v(vdd) v(trim0) v(trim4)

* open the low ties of TRIM0 and TRIM4
alter rtrim0 = 1e12
alter rtrim4 = 1e12

* hold the output at 1.0 V, then 0.6 V
op
alter vout dc = 0.6
op

* check the code
let supply = op1.v(vdd)
if op1.v(trim0) < 0.9 * supply
  echo "error: TRIM0 is not high"
  quit 1
end
if op1.v(trim4) < 0.9 * supply
  echo "error: TRIM4 is not high"
  quit 1
end

* report
let i_one_1v0 = -op1.i(vout)
let i_one_0v6 = -op2.i(vout)
let zg_v_1v0 = op1.v(zg)
let zg_v_0v6 = op2.v(zg)
let zg_highest = zg_v_0v6
if zg_v_1v0 > zg_highest
  let zg_highest = zg_v_1v0
end
let zg_headroom_v = supply - zg_highest
let i_zero_ma_1v0 = 1e3 * op1.v(zs) / 200
let i_zero_ma_0v6 = 1e3 * op2.v(zs) / 200
let i_units_ma_1v0 = 1e3 * i_one_1v0 - i_zero_ma_1v0
let i_units_ma_0v6 = 1e3 * i_one_0v6 - i_zero_ma_0v6
echo "i_one_1v0 = $&i_one_1v0" > one_level.txt
echo "i_one_0v6 = $&i_one_0v6" >> one_level.txt
print zg_v_1v0 zg_v_0v6 zg_headroom_v i_zero_ma_1v0 i_zero_ma_0v6 i_units_ma_1v0 i_units_ma_0v6
.endc
.end
