* Window width against delay code

.param bit=3.333n speed=1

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

RFALL 0 FALL 1k
RFD0 0 FDLY0 1k
RFD1 0 FDLY1 1k
RFD2 0 FDLY2 1k
XDUT D DLY0 DLY1 DLY2 FDLY0 FDLY1 FDLY2 SPEED FALL IB DM WIN FWIN VDDG 0 pulse_gen

* predriver as load, codes 12 and 13, ready
XLOAD DM WIN FWIN VDDL 0 0 VDDL VDDL VDDL 0 VDDL VDDL MG0 MG1 MG2 MG3 PG0 PG1 PG2 PG3 ZO ZD VDDL 0 predriver

.option reltol=1e-4 method=gear
.save v(WIN) v(DM) i(VDDG)

.control
set num_threads=1
let vhalf = 0.5 * @VDD[dc]
let vsup = @VDD[dc]

* sweep the delay code
let code = 0
while code < 8
  alter VB0 dc = vsup * (code % 2)
  alter VB1 dc = vsup * (floor(code / 2) % 2)
  alter VB2 dc = vsup * (floor(code / 4) % 2)
  tran 20p 27n
  meas tran wup when v(WIN)=vhalf rise=1 from=14n
  meas tran wdown when v(WIN)=vhalf fall=1 from=14n
  let width = (wdown - wup) * 1e9
  echo "win_ns_$&const.code = $&width"
  if const.code = 4
    meas tran mup when v(DM)=vhalf rise=1 from=14n
    meas tran ivdd avg i(VDDG) from=13.333n to=26.667n
    let win_skew_ps = abs(wup - mup) * 1e12
    let i_vdd_ma = -ivdd * 1e3
    echo "win_skew_ps = $&win_skew_ps"
    echo "i_vdd_ma = $&i_vdd_ma"
  end
  setplot const
  let code = code + 1
end

* low speed, window held low
alterparam speed = 0
alterparam bit = 20n
reset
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
.end
