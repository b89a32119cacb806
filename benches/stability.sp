* Zero-level regulator loop gain
.param vout=0.6

.include $ROOT/benches/output_path.sp

* loads of the data path's bias sinks
xload_rx irx irx vdd vdd sg13_lv_pmos w=18u l=1u ng=2
xload_pg ipg ipg vdd vdd sg13_lv_pmos w=18u l=1u ng=2
xload_pf ipf ipf vdd vdd sg13_lv_pmos w=18u l=1u ng=2

* every unit off through the predriver, READY low
rready 0 ready 1k
rdm 0 dm 1k
rwin 0 win 1k
rfwin 0 fwin 1k
rcodes 0 codes 1k
xpredriver dm win fwin ready codes codes codes codes codes codes codes codes
+ mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd vdd 0 predriver

* output held at vout
vout out 0 {vout}
xarray out mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs vdd 0 output_array
xamp en iamp vt zs za vdd 0 zero_amp

* break the loop at ZG for voltage and current injection
VINJ zg za dc 0 ac 1
IINJ 0 zg dc 0 ac 0

.control
set num_threads=1
option reltol=1e-4
save v(za) v(zg) i(vinj)

* inject voltage, then current
ac dec 40 1k 20g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 40 1k 20g

* combine both injections
let tv = -ac1.v(za) / ac1.v(zg)
let ia = ac2.i(vinj)
let ti = ia / (1 - ia)
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)

* write the loop gain curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt loop_db loop_ph

* read crossover and margins
let ugf = -1
let ph_ugf = 1000
let f180 = -1
let gain180 = 1000
meas ac ugf when loop_db = 0 fall = 1
meas ac ph_ugf find loop_ph when loop_db = 0 fall = 1
meas ac f180 when loop_ph = -180 fall = 1
meas ac gain180 find loop_db when loop_ph = -180 fall = 1
if ugf < 0
  echo "error: no unity-gain crossing"
  quit 1
end
if ph_ugf > 999
  echo "error: no phase at the crossing"
  quit 1
end
if f180 < 0
  echo "error: no -180 degree crossing"
  quit 1
end
if gain180 > 999
  echo "error: no gain at -180 degrees"
  quit 1
end

* report
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
let gm_db = -gain180
let dc_gain_db = loop_db[0]
print pm_deg ugf_mhz gm_db dc_gain_db
.endc
.end
