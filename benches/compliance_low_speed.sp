* Main current at 50 Mb/s after a trim search
.include $ROOT/benches/output_path.sp

* data low, window closed, main code 12, pre-emphasis code 13
vdata data 0 0
rdm data dm 1k
rwin 0 win 1k
rready high ready 1k
rmain3 high main3 1k
rmain2 high main2 1k
rmain1 0 main1 1k
rmain0 0 main0 1k
rpe3 high pe3 1k
rpe2 high pe2 1k
rpe1 0 pe1 1k
rpe0 high pe0 1k
rfwin 0 fwin 1k
xpredriver dm win fwin ready main0 main1 main2 main3 pe0 pe1 pe2 pe3 mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3
+ zo zd vdd 0 predriver

* speed low and trim code from the search
* The output path ties SPEED and the trim bits to fixed levels through 1 kohm. Those ties are
* opened in the control section, and these sources then drive the pins through 1 kohm.
vspeed_low speed_low 0 0
rspeed_low speed_low speed 1k
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
vtrim3 trim3_source 0 0
vtrim4 trim4_source 0 0
vhalf half_source 0 0
rtrim0_source trim0_source trim0 1k
rtrim1_source trim1_source trim1 1k
rtrim2_source trim2_source trim2 1k
rtrim3_source trim3_source trim3 1k
rtrim4_source trim4_source trim4 1k
rhalf_source half_source half 1k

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
save i(vout) v(speed) v(sph) v(zs)

* open the fixed ties
alter rspeed = 1e12
foreach bit 0 1 2 3 4
  alter rtrim$bit = 1e12
end
alter rhalf = 1e12

* start every reading from a mark that no reading gives
* Vectors made before the first analysis belong to the constant plot, so they outlive each op.
let zero_trial = -1
let i_zero = -1
let i_one = -1
let sph_v = -1
let speed_v = -1

* search the trim code as trim_sar does, from the top bit, with the half step off
* A bit stays set while the zero level at 1.0 V is below 1 mA, which is the comparator's
* decision on ZS against IREF through the matched resistor.
let code = 0
let weight = 16
foreach bit 4 3 2 1 0
  alter vtrim$bit dc = $&supply
  op
  let zero_trial = -i(vout)
  if zero_trial >= 1m
    alter vtrim$bit dc = 0
  else
    let code = code + weight
  end
  let weight = weight / 2
end

* add the half step and read the zero and one levels
alter vhalf dc = $&supply
op
let i_zero = -i(vout)
let sph_v = v(sph)
let speed_v = v(speed)
alter vdata dc = $&supply
op
let i_one = -i(vout)

* check the speed and the levels
if sph_v < 0
  echo "error: SPH was not read"
  quit 1
end
if sph_v > 0.1 * supply
  echo "error: SPH is not low"
  quit 1
end
if speed_v < 0
  echo "error: SPEED was not read"
  quit 1
end
if speed_v > 0.1 * supply
  echo "error: SPEED is not low"
  quit 1
end
if i_zero < 0.9m
  echo "error: the zero level after the search is below 0.9 mA"
  quit 1
end
if i_zero > 1.1m
  echo "error: the zero level after the search is above 1.1 mA"
  quit 1
end
if i_one < i_zero
  echo "error: the one level is below the zero level"
  quit 1
end

* report
let trim_code = code
let zero_ma = 1e3 * i_zero
let i_main_ma = 1e3 * (i_one - i_zero)
let main_to_zero = i_main_ma / zero_ma
echo "trim_code = $&trim_code"
echo "zero_ma = $&zero_ma"
echo "i_main_ma = $&i_main_ma"
echo "main_to_zero = $&main_to_zero"
.endc
.end
