* Main line after data edges at 50 Mb/s
.include $ROOT/benches/output_path.sp
.param bit=20n edge=0.5n

* edges of the pattern
* Edge A follows a long run of zeros and edge B a single zero, and each starts a run of 48 ones.
.param edge_a=1.5u
.param edge_b={edge_a + 49 * bit}
.param stop={edge_b + 49 * bit}

* data through 1 kohm, window closed, main code 12
vdata data 0 pwl(0 0 {edge_a} 0 {edge_a + edge} {vdd}
+ {edge_a + 48 * bit} {vdd} {edge_a + 48 * bit + edge} 0
+ {edge_b} 0 {edge_b + edge} {vdd}
+ {edge_b + 48 * bit} {vdd} {edge_b + 48 * bit + edge} 0)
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

* speed low
* The output path ties SPEED high through 1 kohm. That tie is opened in the control section, and
* this resistor pulls SPEED low.
rspeed_low 0 speed 1k

* output stage and regulator
xarray out_array mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs vdd 0 output_array
xamp en iamp vt zs zg vdd 0 zero_amp

* LED on its own rail, current sensed behind the pad
vled led_rail 0 {vddh}
xled led_rail cathode light led
lbond out cathode 1n
cpad out 0 1p
vout_pin out out_array 0
.include $ROOT/benches/led.sp

.csparam edge_a={edge_a} edge_b={edge_b} bit={bit}
.option method=gear
.tran 1n {stop} 0 1n
.control
set num_threads=1
save i(vout_pin) v(nbm) v(sph)
alter rspeed = 1e12
run
let time_points = length(time)
echo "time_points = $&time_points"

* check the speed
let sph_v = 1
meas tran sph_v find v(sph) at=$&edge_a
if sph_v > 0.1
  echo "error: SPH is not low"
  quit 1
end

* read the zero level before edge A
let i_array = i(vout_pin)
let i_zero = 0
let j = 0
while j < 5
  let zero_at = edge_a - 100n + j * 20n
  let zero_sample = -1
  meas tran zero_sample find i_array at=$&zero_at
  if zero_sample < 0.5m
    echo "error: the zero level was not read"
    quit 1
  end
  let i_zero = i_zero + zero_sample / 5
  let j = j + 1
end

* read each edge one bit later and at the end of its run of ones
* The main current one bit after an edge is a mean of five samples over 1 ns, so that what is
* left of the output ring averages out.
let main_edge = vector(2)
let main_end = vector(2)
let k = 0
foreach start $&edge_a $&edge_b
  let run_end = $start + 48 * bit - 2n
  let i_end = -1
  meas tran i_end find i_array at=$&run_end
  if i_end < i_zero
    echo "error: the level at the end of a run was not read"
    quit 1
  end
  let half_step = i_zero + 0.5 * (i_end - i_zero)
  let cross = -1
  meas tran cross when i_array=$&half_step rise=1 from=$start
  if cross < $start
    echo "error: an output edge was not found"
    quit 1
  end
  let i_bit = 0
  let j = 0
  while j < 5
    let bit_at = cross + bit + (j - 2) * 0.25n
    let bit_sample = -1
    meas tran bit_sample find i_array at=$&bit_at
    if bit_sample < 0
      echo "error: the level one bit after an edge was not read"
      quit 1
    end
    let i_bit = i_bit + bit_sample / 5
    let j = j + 1
  end
  let main_edge[k] = i_bit - i_zero
  let main_end[k] = i_end - i_zero
  let k = k + 1
end

* report
let change = abs(main_edge / main_end - 1)
let zero_ma = 1e3 * i_zero
let main_settled_ma = 1e3 * main_end[0]
let main_edge_ma = 1e3 * main_edge[0]
let main_change_pct = 100 * vecmax(change)
echo "zero_ma = $&zero_ma"
echo "main_settled_ma = $&main_settled_ma"
echo "main_edge_ma = $&main_edge_ma"
echo "main_change_pct = $&main_change_pct"
.endc
.end
