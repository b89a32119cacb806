* Receiver delay, duty-cycle distortion and current

.param bit=3.333n edge=100p speed=1

VDD VDD 0 {vdd}
VDDR VDDR 0 {vdd}
VDDG VDDG 0 {vdd}

* complementary clock pattern through 200 ohm
VDPS DPS 0 PULSE(0 {vdd} {bit} {edge} {edge} {bit-edge} {2*bit})
VDNS DNS 0 PULSE({vdd} 0 {bit} {edge} {edge} {bit-edge} {2*bit})
RDP DPS DP 200
RDN DNS DN 200

VSP SP 0 {speed*vdd}
RSP SP SPEED 1k
IRX IB 0 10u

XDUT DP DN SPEED IB D VDDR 0 rx_cml

* pulse generator as load, code 4
IPG IBG 0 10u
XLOAD D 0 0 VDDG 0 0 0 SPEED 0 IBG 0 DM WIN FWIN VDDG 0 pulse_gen

.option reltol=1e-4 method=gear
.save v(DP) v(D) i(VDDR)

.control
set num_threads=1
let vhalf = 0.5 * @VDD[dc]

* run eight bits at 300 Mb/s
tran 20p 30n
meas tran trin when v(DP)=vhalf rise=3
meas tran trout when v(D)=vhalf rise=1 from=trin
meas tran tfin when v(DP)=vhalf fall=3
meas tran tfout when v(D)=vhalf fall=1 from=tfin
meas tran ivdd avg i(VDDR) from=10n to=23.333n
let tplh = trout - trin
let tphl = tfout - tfin
let dcd_ps = abs(tplh - tphl) * 1e12
let delay_ps = (tplh + tphl) / 2 * 1e12
let i_vdd_ma = -ivdd * 1e3
echo "dcd_ps = $&dcd_ps"
echo "delay_ps = $&delay_ps"
echo "i_vdd_ma = $&i_vdd_ma"

* run 50 Mb/s at low speed
alterparam bit=20n
alterparam edge=500p
alterparam speed=0
reset
tran 100p 180n
meas tran trin50 when v(DP)=vhalf rise=3
meas tran trout50 when v(D)=vhalf rise=1 from=trin50
meas tran tfin50 when v(DP)=vhalf fall=3
meas tran tfout50 when v(D)=vhalf fall=1 from=tfin50
meas tran ivdd50 avg i(VDDR) from=60n to=140n
let dcd_50_ps = abs((trout50 - trin50) - (tfout50 - tfin50)) * 1e12
let i_vdd_50_ma = -ivdd50 * 1e3
echo "dcd_50_ps = $&dcd_50_ps"
echo "i_vdd_50_ma = $&i_vdd_50_ma"
.endc
.end
