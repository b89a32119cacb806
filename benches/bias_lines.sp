* Bias lines after data edges
.include $ROOT/circuits/led_driver.sp
.include $ROOT/circuits/trim_sar.sp
.include $ROOT/benches/led.sp
.include $ROOT/benches/fixture.sp
.param main_code=12 pe_code=13 dly_code=3 speed=1 fall=0 fdly_code=3
.param bit=3.3333n edge=100p

* edges of the pattern
* Edge A follows a long run of zeros, edge B follows a single zero, and edge C ends a burst of
* eight 10 pairs. Each of them starts a run of 48 ones. The pre-emphasis code then goes to 0, and
* edges D and E repeat A and B with the main units alone, so that the tail of the window's own
* units does not count against the mirror lines.
.param edge_a=4.8u
.param edge_b={edge_a + 49 * bit}
.param burst={edge_a + 145 * bit}
.param edge_c={burst + 16 * bit}
.param code_change={edge_c + 64 * bit}
.param edge_d={code_change + 150n}
.param edge_e={edge_d + 49 * bit}
.param stop={edge_e + 58 * bit}

* data through 200 ohm
vdp dp_source 0 pwl(0 0 {edge_a} 0 {edge_a + edge} {vdd}
+ {edge_a + 48 * bit} {vdd} {edge_a + 48 * bit + edge} 0
+ {edge_b} 0 {edge_b + edge} {vdd}
+ {edge_b + 48 * bit} {vdd} {edge_b + 48 * bit + edge} 0
+ {burst} 0 {burst + edge} {vdd} {burst + 1 * bit} {vdd} {burst + 1 * bit + edge} 0
+ {burst + 2 * bit} 0 {burst + 2 * bit + edge} {vdd} {burst + 3 * bit} {vdd} {burst + 3 * bit + edge} 0
+ {burst + 4 * bit} 0 {burst + 4 * bit + edge} {vdd} {burst + 5 * bit} {vdd} {burst + 5 * bit + edge} 0
+ {burst + 6 * bit} 0 {burst + 6 * bit + edge} {vdd} {burst + 7 * bit} {vdd} {burst + 7 * bit + edge} 0
+ {burst + 8 * bit} 0 {burst + 8 * bit + edge} {vdd} {burst + 9 * bit} {vdd} {burst + 9 * bit + edge} 0
+ {burst + 10 * bit} 0 {burst + 10 * bit + edge} {vdd} {burst + 11 * bit} {vdd} {burst + 11 * bit + edge} 0
+ {burst + 12 * bit} 0 {burst + 12 * bit + edge} {vdd} {burst + 13 * bit} {vdd} {burst + 13 * bit + edge} 0
+ {burst + 14 * bit} 0 {burst + 14 * bit + edge} {vdd} {burst + 15 * bit} {vdd} {burst + 15 * bit + edge} 0
+ {edge_c} 0 {edge_c + edge} {vdd}
+ {edge_c + 48 * bit} {vdd} {edge_c + 48 * bit + edge} 0
+ {edge_d} 0 {edge_d + edge} {vdd}
+ {edge_d + 48 * bit} {vdd} {edge_d + 48 * bit + edge} 0
+ {edge_e} 0 {edge_e + edge} {vdd}
+ {edge_e + 48 * bit} {vdd} {edge_e + 48 * bit + edge} 0)
bdn dn_source 0 v={vdd} - v(dp_source)
rdp dp_source dp 200
rdn dn_source dn 200

.csparam edge_a={edge_a} edge_b={edge_b} edge_c={edge_c} edge_d={edge_d} edge_e={edge_e}
.csparam code_change={code_change} bit={bit} half_supply={vdd / 2}
.option method=gear
.tran 100n {stop}
.control
set num_threads=1
save i(vout_pin) v(xdut.nbm) v(xdut.nbp) v(xdut.vcas) v(xdut.vcz) v(dp) v(xdut.data)
save v(xdut.mg2) v(xdut.mg3) v(xdut.pg0) v(xdut.pg2) v(xdut.pg3)

* run with pre-emphasis, then take its code to 0
stop when time > $&code_change
run
delete all
alter vpe0 dc = 0
alter vpe1 dc = 0
alter vpe2 dc = 0
alter vpe3 dc = 0
resume
write bias_lines.raw i(vout_pin) v(xdut.nbm) v(xdut.nbp) v(xdut.vcas) v(xdut.vcz)
let time_points = length(time)
echo "time_points = $&time_points"

* take the current into OUT behind the pad
let i_array = i(vout_pin)

* read the zero level before edge A
* The steps there can be longer than the 28 ns that are read, which leaves an average over one
* point or none, so the zero level is a mean of five samples interpolated at fixed instants.
let i_zero = 0
let j = 0
while j < 5
  let zero_at = edge_a - 30n + j * 7n
  let zero_sample = -1
  meas tran zero_sample find i_array at=$&zero_at
  if zero_sample < 0
    echo "error: the zero level was not read"
    quit 1
  end
  let i_zero = i_zero + zero_sample / 5
  let j = j + 1
end

* read each edge one bit later and at the end of its run of ones
* The main current one bit after an edge is a mean of five samples over 1 ns, which averages out
* what is left of the output ring, and the window current is a mean over 0.5 to 0.9 ns after the
* edge, inside the shortest window of the corners. The steps are tens of nanoseconds long on the
* flat parts, so every level is interpolated at fixed instants rather than averaged over points.
let main_edge = vector(5)
let main_end = vector(5)
let pe_window = vector(5)
let window = vector(5)
let failed = 0
let k = 0
foreach start $&edge_a $&edge_b $&edge_c $&edge_d $&edge_e
  let run_end = $start + 48 * bit - 1n
  meas tran i_end find i_array at=$&run_end
  let half_step = i_zero + 0.5 * (i_end - i_zero)
  let cross = -1
  meas tran cross when i_array=$&half_step rise=1 from=$start
  if cross < $start
    let failed = 1
  end
  let i_bit = 0
  let j = 0
  while j < 5
    let bit_at = cross + bit + (j - 2) * 0.25n
    meas tran bit_sample find i_array at=$&bit_at
    let i_bit = i_bit + bit_sample / 5
    let j = j + 1
  end
  let main_edge[k] = i_bit - i_zero
  let main_end[k] = i_end - i_zero

  * time and read the window of A, B and C
  if k < 3
    let peak_to = cross + bit
    meas tran peak max i_array from=$&cross to=$&peak_to
    let half_window = i_end + 0.5 * (peak - i_end)
    let close = -1
    let close_from = cross + 0.1n
    meas tran close when i_array=$&half_window fall=1 from=$&close_from
    if close < cross
      let failed = 1
    end
    if close > cross + bit
      let failed = 1
    end
    let i_middle = 0
    let j = 0
    while j < 5
      let middle_at = cross + 0.5n + j * 0.1n
      meas tran middle_sample find i_array at=$&middle_at
      let i_middle = i_middle + middle_sample / 5
      let j = j + 1
    end
    let pe_window[k] = i_middle - i_end
    let window[k] = close - cross
  end
  let k = k + 1
end
if failed > 0
  echo "error: an output edge or window was not found"
  quit 1
end

* time the output edges of run A
let top = i_zero + main_end[0] + pe_window[0]
let rise_low = i_zero + 0.2 * (top - i_zero)
let rise_high = i_zero + 0.8 * (top - i_zero)
let fall_low = i_zero + 0.2 * main_end[0]
let fall_high = i_zero + 0.8 * main_end[0]
let fall_from = edge_a + 48 * bit
let rise_start = -1
let rise_stop = -1
let fall_start = -1
let fall_stop = -1
meas tran rise_start when i_array=$&rise_low rise=1 from=$&edge_a
meas tran rise_stop when i_array=$&rise_high rise=1 from=$&edge_a
meas tran fall_start when i_array=$&fall_high fall=1 from=$&fall_from
meas tran fall_stop when i_array=$&fall_low fall=1 from=$&fall_from
if rise_start < edge_a
  echo "error: the rising output edge was not timed"
  quit 1
end
if fall_start < fall_from
  echo "error: the falling output edge was not timed"
  quit 1
end

* time the window gates against the main gates at edge A
* Code 12 switches main groups 2 and 3, and code 13 window groups 0, 2 and 3. Each window group is
* held against the main group of its own size, because the array schematic carries no wire loads
* and the groups of different size then differ by more than they will once drawn.
let t_mg2 = -1
let t_mg3 = -1
let t_pg0 = -1
let t_pg2 = -1
let t_pg3 = -1
meas tran t_mg2 when v(xdut.mg2)=$&half_supply rise=1 from=$&edge_a
meas tran t_mg3 when v(xdut.mg3)=$&half_supply rise=1 from=$&edge_a
meas tran t_pg0 when v(xdut.pg0)=$&half_supply rise=1 from=$&edge_a
meas tran t_pg2 when v(xdut.pg2)=$&half_supply rise=1 from=$&edge_a
meas tran t_pg3 when v(xdut.pg3)=$&half_supply rise=1 from=$&edge_a
if t_mg2 < edge_a
  echo "error: a switch gate did not rise"
  quit 1
end
if t_pg0 < edge_a
  echo "error: a window gate did not rise"
  quit 1
end
if t_pg2 < edge_a
  echo "error: a window gate did not rise"
  quit 1
end

* read the receiver's duty-cycle distortion over the burst
let dp_rise = -1
let dp_fall = -1
let data_rise = -1
let data_fall = -1
let burst_from = edge_c - 16 * bit
meas tran dp_rise when v(dp)=$&half_supply rise=1 from=$&burst_from
meas tran dp_fall when v(dp)=$&half_supply fall=1 from=$&burst_from
meas tran data_rise when v(xdut.data)=$&half_supply rise=1 from=$&dp_rise
meas tran data_fall when v(xdut.data)=$&half_supply fall=1 from=$&dp_fall
if data_fall < dp_fall
  echo "error: the receiver output was not timed"
  quit 1
end

* report
let win_skew = vector(2)
let win_skew[0] = abs(t_pg2 - t_mg2)
let win_skew[1] = abs(t_pg3 - t_mg3)
let win_skew_ps = 1e12 * vecmax(win_skew)
let main_skew_ps = 1e12 * abs(t_mg2 - t_mg3)
let pe_times = vector(3)
let pe_times[0] = t_pg0
let pe_times[1] = t_pg2
let pe_times[2] = t_pg3
let pe_skew_ps = 1e12 * (vecmax(pe_times) - vecmin(pe_times))
let rx_dcd_ps = 1e12 * abs((data_rise - dp_rise) - (data_fall - dp_fall))
let change = abs(main_edge / main_end - 1)
let pe_change = abs(pe_window[0,2] / pe_window[0] - 1)
let zero_ma = 1e3 * i_zero
let main_settled_ma = 1e3 * main_end[3]
let main_edge_ma = 1e3 * main_edge[3]
let main_change_pct = 100 * vecmax(change[3,4])
let main_change_window_pct = 100 * vecmax(change[0,2])
let pe_window_ma = 1e3 * pe_window[0]
let pe_change_pct = 100 * vecmax(pe_change)
let window_ns = 1e9 * window[0]
let out_rise_ps = 1e12 * (rise_stop - rise_start)
let out_fall_ps = 1e12 * (fall_stop - fall_start)
echo "zero_ma = $&zero_ma"
echo "main_settled_ma = $&main_settled_ma"
echo "main_edge_ma = $&main_edge_ma"
echo "main_change_pct = $&main_change_pct"
echo "main_change_window_pct = $&main_change_window_pct"
echo "pe_window_ma = $&pe_window_ma"
echo "pe_change_pct = $&pe_change_pct"
echo "window_ns = $&window_ns"
echo "out_rise_ps = $&out_rise_ps"
echo "out_fall_ps = $&out_fall_ps"
echo "win_skew_ps = $&win_skew_ps"
echo "main_skew_ps = $&main_skew_ps"
echo "pe_skew_ps = $&pe_skew_ps"
echo "rx_dcd_ps = $&rx_dcd_ps"
.endc
.end
