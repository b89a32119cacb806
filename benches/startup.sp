* Bias generator start-up

* supplies and enable
VDD VDD 0 PWL(0 0 0.1u 0 1.1u {vdd})
VEN ENSRC 0 PWL(0 0 2u 0 2.001u {vdd})
REN ENSRC EN 1k

XBIAS EN IRX IPG IPF IOB IDAC IAMP ICMP VDD 0 bias_gen

* block bias loads, one sensed
.subckt bias_load IB VDD
XP IB IB VDD VDD sg13_lv_pmos w=18u l=1u
.ends bias_load
VSENSE LDAC IDAC 0
XL1 IRX VDD bias_load
XL2 IPG VDD bias_load
XL3 IOB VDD bias_load
XL4 LDAC VDD bias_load
XL5 IAMP VDD bias_load
XL6 ICMP VDD bias_load
XL7 IPF VDD bias_load

.option reltol=1e-4 method=gear
.save i(VSENSE) i(VDD)

.control
set num_threads=1
tran 5n 6u
meas tran ifinal avg i(VSENSE) from=5.5u to=6u
meas tran ivdd avg i(VDD) from=5.5u to=6u
let err = abs(i(VSENSE) - ifinal) / ifinal
meas tran t95 when err=0.05 fall=1 from=2u
meas tran t05 when err=0.005 cross=last
let startup_us = (t95 - 2u) * 1e6
let settle_05_us = (t05 - 2u) * 1e6
let i_bias_ua = ifinal * 1e6
let i_vdd_ua = -ivdd * 1e6
let i_own_ua = i_vdd_ua - 7 * i_bias_ua
echo "startup_us = $&startup_us"
echo "settle_05_us = $&settle_05_us"
echo "i_bias_ua = $&i_bias_ua"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_own_ua = $&i_own_ua"
.endc
.end
