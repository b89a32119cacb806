* Window generator bench body

.param bit=3.333n speed=1
.csparam full_sweep={full_sweep} fall_sweep={fall_sweep}

VDD VDD 0 {vdd}
VDDG VDDG 0 {vdd}
VDDL VDDL 0 {vdd}

* data 1100, the rising-edge rate of PRBS data, through a kit inverter
VDS DS 0 PULSE({vdd} 0 {bit} 100p 100p {2*bit-100p} {4*bit})
XDN D DS 0 0 sg13_lv_nmos w=0.5u l=0.13u
XDP D DS VDD VDD sg13_lv_pmos w=1u l=0.13u

* codes and speed
VB0 B0 0 0
VB1 B1 0 0
VB2 B2 0 0
VSP SP 0 {speed*vdd}
RB0 B0 DLY0 1k
RB1 B1 DLY1 1k
RB2 B2 DLY2 1k
RSP SP SPEED 1k
IPG IB 0 10u

* falling mode and its codes
VFA FA 0 0
VF0 F0 0 0
VF1 F1 0 0
VF2 F2 0 0
RFA FA FALL 1k
RF0 F0 FDLY0 1k
RF1 F1 FDLY1 1k
RF2 F2 FDLY2 1k

* falling line sink, a cascoded kit mirror as in the bias generator
* The sink stops when the line is cut, as the bias generator's does. A plain mirror in its place
* made the falling window 3% shorter than the window at the fast corner, through its drain voltage.
IPFR VDD PFR 10u
IPFC VDD PFC 2.4u
XPFC PFC PFC 0 0 sg13_lv_nmos w=0.3u l=4u
XPFK PFR PFC PFX 0 sg13_lv_nmos w=4u l=0.5u
XPFR PFX PFR 0 0 sg13_lv_nmos w=2u l=2u
XPFS PFY PFR 0 0 sg13_lv_nmos w=2u l=2u
XPFT IBF PFC PFY 0 sg13_lv_nmos w=4u l=0.5u

XDUT D DLY0 DLY1 DLY2 FDLY0 FDLY1 FDLY2 SPEED FALL IB IBF DM WIN FWIN VDDG 0 pulse_gen

* predriver as load, codes 12 and 13, ready
XLOAD DM WIN FWIN VDDL 0 0 VDDL VDDL VDDL 0 VDDL VDDL MG0 MG1 MG2 MG3 PG0 PG1 PG2 PG3 ZO ZD VDDL 0 predriver

.option reltol=1e-4 method=gear
.save v(WIN) v(DM) v(FWIN) i(VDDG)

.control
set num_threads=1
let vhalf = 0.5 * @VDD[dc]
let vsup = @VDD[dc]

* sweep the delay code with FALL low
let code = 0
while code < 8
  let wanted = full_sweep + (code eq 0) + (code eq 3) + (code eq 4) + (code eq 7)
  if wanted = 0
    let code = code + 1
    continue
  end
  alter VB0 dc = vsup * (code % 2)
  alter VB1 dc = vsup * (floor(code / 2) % 2)
  alter VB2 dc = vsup * (floor(code / 4) % 2)
  tran 20p 27n
  let wup = -1
  let wdown = -1
  meas tran wup when v(WIN)=vhalf rise=1 from=14n
  meas tran wdown when v(WIN)=vhalf fall=1 from=14n
  if wup < 14e-9
    echo "error: the window did not open at DLY code $&const.code"
    quit 1
  end
  if wdown < wup
    echo "error: the window did not close at DLY code $&const.code"
    quit 1
  end
  let width = (wdown - wup) * 1e9
  echo "win_ns_$&const.code = $&width"
  if const.code = 3
    set win_three = "$&width"
  end
  if const.code = 0
    meas tran fwinmax max v(FWIN) from=0 to=27n
    let fwin_off_v = fwinmax
    echo "fwin_off_v = $&fwin_off_v"
  end
  if const.code = 4
    let mup = -1
    meas tran mup when v(DM)=vhalf rise=1 from=14n
    if mup < 14e-9
      echo "error: DM did not rise"
      quit 1
    end
    meas tran ivdd avg i(VDDG) from=13.333n to=26.667n
    let win_skew_ps = abs(wup - mup) * 1e12
    let i_vdd_ma = -ivdd * 1e3
    echo "win_skew_ps = $&win_skew_ps"
    echo "i_vdd_ma = $&i_vdd_ma"
  end
  setplot const
  let code = code + 1
end

* sweep the falling delay code with FALL high and DLY 3
if fall_sweep = 0
  quit 0
end
* One period is run, because the falling line has its own bias and the first falling edge at
* 10 ns already follows a long run of ones as far as that bias can tell.
alter VB0 dc = vsup
alter VB1 dc = vsup
alter VB2 dc = 0
alter VFA dc = vsup
let code = 0
while code < 8
  let wanted = full_sweep + (code eq 0) + (code eq 3) + (code eq 4) + (code eq 7)
  if wanted = 0
    let code = code + 1
    continue
  end
  alter VF0 dc = vsup * (code % 2)
  alter VF1 dc = vsup * (floor(code / 2) % 2)
  alter VF2 dc = vsup * (floor(code / 4) % 2)
  tran 20p 16n
  let fup = -1
  let fdown = -1
  meas tran fup when v(FWIN)=vhalf rise=1 from=9n
  meas tran fdown when v(FWIN)=vhalf fall=1 from=9n
  if fup < 9e-9
    echo "error: the falling window did not open at FDLY code $&const.code"
    quit 1
  end
  if fdown < fup
    echo "error: the falling window did not close at FDLY code $&const.code"
    quit 1
  end
  let width = (fdown - fup) * 1e9
  echo "fwin_ns_$&const.code = $&width"
  if const.code = 3
    let fwin_track_pct = 100 * (width - $win_three) / $win_three
    echo "fwin_track_pct = $&fwin_track_pct"
    let wup = -1
    let wdown = -1
    meas tran wup when v(WIN)=vhalf rise=1 from=2n
    meas tran wdown when v(WIN)=vhalf fall=1 from=2n
    if wup < 2e-9
      echo "error: the window did not open with FALL high"
      quit 1
    end
    if wdown < wup
      echo "error: the window did not close with FALL high"
      quit 1
    end
    let win_fall_ns_3 = (wdown - wup) * 1e9
    echo "win_fall_ns_3 = $&win_fall_ns_3"
  end
  if const.code = 4
    let mdown = -1
    meas tran mdown when v(DM)=vhalf fall=1 from=9n
    if mdown < 9e-9
      echo "error: DM did not fall"
      quit 1
    end
    meas tran ivdd avg i(VDDG) from=1.1n to=14.433n
    let fwin_skew_ps = abs(fup - mdown) * 1e12
    let i_vdd_fall_ma = -ivdd * 1e3
    echo "fwin_skew_ps = $&fwin_skew_ps"
    echo "i_vdd_fall_ma = $&i_vdd_fall_ma"
  end
  setplot const
  let code = code + 1
end

* low speed with FALL high, falling window held low
if full_sweep = 0
  quit 0
end
alterparam speed = 0
alterparam bit = 20n
reset
alter VFA dc = vsup
tran 50p 100n
meas tran fwinmax max v(FWIN) from=0 to=100n
let fwin_off_50_v = fwinmax
echo "fwin_off_50_v = $&fwin_off_50_v"

* low speed with FALL low, window held low
alter VFA dc = 0
tran 50p 160n
meas tran winmax max v(WIN) from=80n to=160n
meas tran dmmax max v(DM) from=80n to=160n
meas tran ioff avg i(VDDG) from=80n to=160n
let win_off_v = winmax
let dm_swing_v = dmmax
let i_vdd_50_ma = -ioff * 1e3
echo "win_off_v = $&win_off_v"
echo "dm_swing_v = $&dm_swing_v"
echo "i_vdd_50_ma = $&i_vdd_50_ma"
.endc
