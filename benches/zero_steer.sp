* Zero cell steering in the falling window
.param main_code=12 pe_code=13 dly_code=3 fdly_code=5 vout=1.0
.param bit=3.3333n edge=100p

.include $ROOT/benches/output_path.sp

* ready, full speed and the falling mode
rready high ready 1k
vfall fall_source 0 {vdd}
rfall fall_source fall 1k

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

* falling edges after eight ones, after a single one and after a burst of single ones
* Edges A, B and C fall at bits 14, 23 and 36. The main code then goes to 0, so that edge D at bit
* 48 times the zero cell's own departure from OUT, and edge E at bit 58 times the main units' fall
* with FALL low.
.param edge_a={14 * bit}
.param edge_b={23 * bit}
.param edge_c={36 * bit}
.param main_off={44 * bit - bit / 2}
.param edge_d={48 * bit}
.param fall_off={54 * bit - bit / 2}
.param edge_e={58 * bit}
.param stop={62 * bit}
vdp dp_source 0 pwl(0 0 {6 * bit} 0 {6 * bit + edge} {vdd}
+ {edge_a} {vdd} {edge_a + edge} 0
+ {22 * bit} 0 {22 * bit + edge} {vdd} {edge_b} {vdd} {edge_b + edge} 0
+ {31 * bit} 0 {31 * bit + edge} {vdd} {32 * bit} {vdd} {32 * bit + edge} 0
+ {33 * bit} 0 {33 * bit + edge} {vdd} {34 * bit} {vdd} {34 * bit + edge} 0
+ {35 * bit} 0 {35 * bit + edge} {vdd} {edge_c} {vdd} {edge_c + edge} 0
+ {44 * bit} 0 {44 * bit + edge} {vdd} {edge_d} {vdd} {edge_d + edge} 0
+ {54 * bit} 0 {54 * bit + edge} {vdd} {edge_e} {vdd} {edge_e + edge} 0)
bdn dn_source 0 v={vdd} - v(dp_source)
rdp dp_source dp 200
rdn dn_source dn 200

* data path, output stage and regulator
xreceiver dp dn speed irx data vdd 0 rx_cml
xpulse data dly0 dly1 dly2 fdly0 fdly1 fdly2 speed fall ipg ipf dm win fwin vdd 0 pulse_gen
xpredriver dm win fwin ready main0 main1 main2 main3 pe0 pe1 pe2 pe3 mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3
+ zo zd vdd 0 predriver
xarray out mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs dump 0 output_array
xamp en iamp vt zs zg vdd 0 zero_amp

* dump current sensed at the array's VDD pin
vdump vdd dump 0

* output held at vout through the bond wire and pad
vout led 0 {vout}
lbond led out 1n
cpad out 0 1p

.csparam edge_a={edge_a} edge_b={edge_b} edge_c={edge_c} edge_d={edge_d} edge_e={edge_e}
.csparam main_off={main_off} fall_off={fall_off} bit={bit} stop_at={stop}
.csparam supply={vdd} half_supply={vdd / 2}
.option method=gear
.control
set num_threads=1
save i(vout) i(vdump) v(zs) v(fwin) v(zo) v(zd)

* run the pattern, take the main code to 0 before edge D and FALL low before edge E
stop when time > $&main_off
tran 20p $&stop_at
delete all
alter vmain2 dc = 0
alter vmain3 dc = 0
stop when time > $&fall_off
resume
delete all
alter vmain2 dc = $&supply
alter vmain3 dc = $&supply
alter vfall dc = 0
resume
let time_points = length(time)
echo "time_points = $&time_points"

* read the settled zero level before the first rising edge
* Every node starts from the operating point with the data low, so bits 2 to 5 are settled.
let i_out = -i(vout)
let i_dump = i(vdump)
let settle_from = 2 * bit
let settle_to = 5 * bit
let i_zero = -1
let zs_settled = -1
let dump_settled = 1e9
meas tran i_zero avg i_out from=$&settle_from to=$&settle_to
meas tran zs_settled avg v(zs) from=$&settle_from to=$&settle_to
meas tran dump_settled avg i_dump from=$&settle_from to=$&settle_to
if i_zero < 0.5e-3
  echo "error: no zero level on OUT before the first edge"
  quit 1
end
if zs_settled < 0
  echo "error: ZS was not read before the first edge"
  quit 1
end
if dump_settled > 1e8
  echo "error: the idle dump current was not read"
  quit 1
end
let i_zero_ma = i_zero * 1e3
let dump_idle_ua = dump_settled * 1e6
echo "i_zero_ma = $&i_zero_ma"
echo "dump_idle_ua = $&dump_idle_ua"

* read the one level at the end of the eight ones
let one_from = edge_a - bit
let i_one = -1
meas tran i_one avg i_out from=$&one_from to=$&edge_a
let main_half = 0.5 * (i_one - i_zero)
if main_half < 1e-3
  echo "error: the output current did not step"
  quit 1
end

let dump_half = 0.5 * i_zero

* read every falling edge
let zs_change = vector(4)
let zs_peak = vector(4)
let dump_share = vector(4)
let overlap = vector(8)
let zero_left_pct = 1e9
let k = 0
foreach start $&edge_a $&edge_b $&edge_c $&edge_d

  * find the window and the steered interval
  let fwin_open = -1
  let fwin_close = -1
  let dump_up = -1
  let dump_down = -1
  meas tran fwin_open when v(fwin)=$&half_supply rise=1 from=$start
  meas tran fwin_close when v(fwin)=$&half_supply fall=1 from=$start
  meas tran dump_up when i_dump=$&dump_half rise=1 from=$start
  meas tran dump_down when i_dump=$&dump_half fall=1 from=$start
  if fwin_open < $start
    echo "error: no falling window after the edge at $start"
    quit 1
  end
  if fwin_close < fwin_open
    echo "error: the falling window after the edge at $start did not close"
    quit 1
  end
  if dump_up < $start
    echo "error: the zero current did not reach the dump after the edge at $start"
    quit 1
  end
  if dump_down < dump_up
    echo "error: the zero current did not return to OUT after the edge at $start"
    quit 1
  end

  * time both switch gates at the swaps
  let zo_down = -1
  let zd_up = -1
  let zo_up = -1
  let zd_down = -1
  meas tran zo_down when v(zo)=$&half_supply fall=1 from=$start
  meas tran zd_up when v(zd)=$&half_supply rise=1 from=$start
  meas tran zo_up when v(zo)=$&half_supply rise=1 from=$start
  meas tran zd_down when v(zd)=$&half_supply fall=1 from=$start
  if zo_down < $start
    echo "error: ZO did not fall after the edge at $start"
    quit 1
  end
  if zd_up < $start
    echo "error: ZD did not rise after the edge at $start"
    quit 1
  end
  if zo_up < zo_down
    echo "error: ZO did not rise again after the edge at $start"
    quit 1
  end
  if zd_down < zd_up
    echo "error: ZD did not fall again after the edge at $start"
    quit 1
  end
  let overlap[2 * k] = (zo_down - zd_up) * 1e12
  let overlap[2 * k + 1] = (zd_down - zo_up) * 1e12

  * read the currents inside the steered interval, from 0.5 ns after the swap
  * The zero current left on OUT is read at edge D alone, because the bond wire rings after the
  * main units' step at the other edges by more than that current.
  let inside_from = dump_up + 0.5n
  let inside_to = dump_down - 0.1n
  if inside_to < inside_from + 0.2n
    echo "error: the steered interval after the edge at $start is too short to read"
    quit 1
  end
  let out_inside = 1e9
  let dump_inside = 1e9
  meas tran out_inside avg i_out from=$&inside_from to=$&inside_to
  meas tran dump_inside avg i_dump from=$&inside_from to=$&inside_to
  if out_inside > 1e8
    echo "error: the OUT current in the window after the edge at $start was not read"
    quit 1
  end
  if dump_inside > 1e8
    echo "error: the dump current in the window after the edge at $start was not read"
    quit 1
  end
  let dump_share[k] = 100 * dump_inside / i_zero
  if k = 3
    let zero_left_pct = 100 * out_inside / i_zero
  end

  * read ZS one bit after the window and its largest excursion until then
  let zs_after = 0
  let j = 0
  while j < 5
    let after_at = fwin_close + bit + (j - 2) * 0.25n
    let zs_sample = -1
    meas tran zs_sample find v(zs) at=$&after_at
    if zs_sample < 0
      echo "error: ZS was not read after the edge at $start"
      quit 1
    end
    let zs_after = zs_after + zs_sample / 5
    let j = j + 1
  end
  let zs_change[k] = 100 * abs(zs_after - zs_settled) / zs_settled
  let peak_to = fwin_close + bit
  let zs_high = -1
  let zs_low = -1
  meas tran zs_high max v(zs) from=$start to=$&peak_to
  meas tran zs_low min v(zs) from=$start to=$&peak_to
  if zs_low < 0
    echo "error: the ZS excursion after the edge at $start was not read"
    quit 1
  end
  let zs_peak[k] = 100 * (zs_high - zs_low) / zs_settled
  let k = k + 1
end

* time the zero cell's departure from OUT at edge D against the main units' fall at edge E
let zero_down = -1
let main_down = -1
let main_level = i_zero + main_half
meas tran zero_down when i_out=$&dump_half fall=1 from=$&edge_d
meas tran main_down when i_out=$&main_level fall=1 from=$&edge_e
if zero_down < edge_d
  echo "error: the zero cell did not leave OUT at edge D"
  quit 1
end
if main_down < edge_e
  echo "error: the main current did not fall at edge E"
  quit 1
end
let steer_skew_ps = ((zero_down - edge_d) - (main_down - edge_e)) * 1e12

* report the worst edge
let zs_change_pct = vecmax(zs_change)
let zs_peak_pct = vecmax(zs_peak)
if zero_left_pct > 1e8
  echo "error: the zero current left on OUT was not read"
  quit 1
end
let dump_pct = vecmin(dump_share)
let steer_overlap_ps = vecmin(overlap)
echo "zs_change_pct = $&zs_change_pct"
echo "zs_peak_pct = $&zs_peak_pct"
echo "zero_left_pct = $&zero_left_pct"
echo "dump_pct = $&dump_pct"
echo "steer_skew_ps = $&steer_skew_ps"
echo "steer_overlap_ps = $&steer_overlap_ps"
echo "overlap_each_ps: $&overlap"
echo "zs_change_each_pct: $&zs_change"
echo "zs_peak_each_pct: $&zs_peak"
echo "dump_each_pct: $&dump_share"
.endc
.end
