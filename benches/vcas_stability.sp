* VCAS follower loop gain

.include $ROOT/benches/output_path.sp

* loads of the data path's bias sinks
xload_rx irx irx vdd vdd sg13_lv_pmos w=18u l=1u ng=2
xload_pg ipg ipg vdd vdd sg13_lv_pmos w=18u l=1u ng=2
xload_pf ipf ipf vdd vdd sg13_lv_pmos w=18u l=1u ng=2

* data held high at main code 12, so the unit cascodes load VCAS as they do at a one
rdm high dm 1k
rwin 0 win 1k
rfwin 0 fwin 1k
rready high ready 1k
rmain3 high main3 1k
rmain2 high main2 1k
rmain1 0 main1 1k
rmain0 0 main0 1k
rpe 0 pe 1k
xpredriver dm win fwin ready main0 main1 main2 main3 pe pe pe pe
+ mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd vdd 0 predriver

* output stage, OUT at 1.0 V
vout out 0 1.0
xarray out mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs vdd 0 output_array
xamp en iamp vt zs zg vdd 0 zero_amp

* drive the follower gate
* The follower feeds its whole output back to its own source, so its loop gain is T = H / (1 - H),
* where H is the gain from the gate to VCAS. A current into the gate node sets that gate in
* motion without moving its bias.
iinj 0 xoutbias.vgn dc 0 ac 1

.control
set num_threads=1
option reltol=1e-4
save v(vcas) v(xoutbias.vgn)
ac dec 40 1k 20g

* open the loop
let h = v(vcas) / v(xoutbias.vgn)
let loop = h / (1 - h)
let loop_db = db(loop)
let loop_ph = 180 / pi * cph(loop)

* read crossover and margin
let ugf = -1
let ph_ugf = 1000
meas ac ugf when loop_db = 0 fall = 1
meas ac ph_ugf find loop_ph when loop_db = 0 fall = 1
if ugf < 0
  echo "error: no unity-gain crossing"
  quit 1
end
if ph_ugf > 999
  echo "error: no phase at the crossing"
  quit 1
end

* report
let pm_deg = 180 + ph_ugf
let ugf_mhz = ugf / 1e6
let dc_gain_db = loop_db[0]
print pm_deg ugf_mhz dc_gain_db
.endc
.end
