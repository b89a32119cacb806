* Predriver edges, skew and current

.param bit=3.333n win=1.7n winon=1

VDD VDD 0 {vdd}
VDDP VDDP 0 {vdd}

* data 1100 and a window after each rising edge, through kit inverters
VDMS DMS 0 PULSE({vdd} 0 {bit} 100p 100p {2*bit-100p} {4*bit})
VWNS WNS 0 PULSE({vdd} {vdd*(1-winon)} {bit} 100p 100p {win-100p} {4*bit})
XDMN DM DMS 0 0 sg13_lv_nmos w=1u l=0.13u
XDMP DM DMS VDD VDD sg13_lv_pmos w=2u l=0.13u
XWNN WIN WNS 0 0 sg13_lv_nmos w=1u l=0.13u
XWNP WIN WNS VDD VDD sg13_lv_pmos w=2u l=0.13u

* codes, all groups on
RREADY VDD READY 1k
RMAIN VDD MAIN 1k
RPE VDD PE 1k

RFWIN 0 FWIN 1k
XDUT DM WIN FWIN READY MAIN MAIN MAIN MAIN PE PE PE PE MG0 MG1 MG2 MG3 PG0 PG1 PG2 PG3 ZO ZD VDDP 0 predriver

* unit switch gates, drain and source grounded

XLM0 0 MG0 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 m=1
XLM1 0 MG1 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 m=2
XLM2 0 MG2 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 m=4
XLM3 0 MG3 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 m=8
XLP0 0 PG0 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 m=1
XLP1 0 PG1 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 m=2
XLP2 0 PG2 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 m=4
XLP3 0 PG3 0 0 sg13_lv_nmos w=24u l=0.13u ng=8 m=8

* wire load estimates into the array
CWM0 MG0 0 20f
CWM1 MG1 0 25f
CWM2 MG2 0 35f
CWM3 MG3 0 50f
CWP0 PG0 0 20f
CWP1 PG1 0 25f
CWP2 PG2 0 35f
CWP3 PG3 0 50f

.option reltol=1e-4 method=gear
.save v(MG0) v(MG1) v(MG2) v(MG3) v(PG0) v(PG1) v(PG2) v(PG3) i(VDDP)

.control
set num_threads=1
let v20 = 0.2 * @VDD[dc]
let v80 = 0.8 * @VDD[dc]
let vhalf = 0.5 * @VDD[dc]

* run two periods at 300 Mb/s
tran 20p 26.9n
let rises = vector(8)
let falls = vector(8)
let up = vector(8)
let down = vector(8)
let k = 0
foreach node MG0 MG1 MG2 MG3 PG0 PG1 PG2 PG3
  meas tran tr_$node trig v($node) val=v20 rise=1 from=14n targ v($node) val=v80 rise=1 from=14n
  meas tran tf_$node trig v($node) val=v80 fall=1 from=14n targ v($node) val=v20 fall=1 from=14n
  meas tran tu_$node when v($node)=vhalf rise=1 from=14n
  meas tran td_$node when v($node)=vhalf fall=1 from=14n
  let rises[k] = tr_$node
  let falls[k] = tf_$node
  let up[k] = tu_$node
  let down[k] = td_$node
  let k = k + 1
end
meas tran ivdd avg i(VDDP) from=13.333n to=26.667n

* take the slowest and fastest group
let rise_ps = vecmax(rises) * 1e12
let fall_ps = vecmax(falls) * 1e12
let rise_min_ps = vecmin(rises) * 1e12
let fall_min_ps = vecmin(falls) * 1e12
let skews = vector(4)
let skews[0] = vecmax(up[0,3]) - vecmin(up[0,3])
let skews[1] = vecmax(down[0,3]) - vecmin(down[0,3])
let skews[2] = vecmax(up[4,7]) - vecmin(up[4,7])
let skews[3] = vecmax(down[4,7]) - vecmin(down[4,7])
let skew_ps = vecmax(skews) * 1e12
let i_vdd_ma = -ivdd * 1e3
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "rise_min_ps = $&rise_min_ps"
echo "fall_min_ps = $&fall_min_ps"
echo "skew_ps = $&skew_ps"
echo "i_vdd_ma = $&i_vdd_ma"

* run 50 Mb/s with the window off
alterparam bit=20n
alterparam winon=0
reset
tran 50p 159n
meas tran ivdd50 avg i(VDDP) from=79n to=159n
let i_vdd_50_ma = -ivdd50 * 1e3

echo "i_vdd_50_ma = $&i_vdd_50_ma"
.endc
.end
