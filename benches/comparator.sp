* Trim comparator resolution

VDD VDD 0 {vdd}
VEN ENSRC 0 PWL(0 0 0.1u 0 0.101u {vdd})
REN ENSRC EN 1k
VPD PDSRC 0 PWL(0 0 4u 0 4.001u {vdd})
RPD PDSRC PD 1k
IBIAS IB 0 10u
IREF 0 IREF 10u

* input steps from 0.3 mV below to 0.3 mV above the reference and back
ECOPY INPC 0 IREF 0 1
VSTEP INPS INPC PWL(0 -0.3m 2u -0.3m 2.001u 0.3m 3u 0.3m 3.001u -0.3m)
RSRC INPS INP 200
CSRC INP 0 1p

XCMP EN PD IB INP IREF CMP VDD 0 0 comparator

* next stage input
XLP LOADO CMP VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XLN LOADO CMP 0 0 sg13_lv_nmos w=0.3u l=0.13u

.option reltol=1e-4 method=gear
.save v(CMP) i(VDD)

.control
set num_threads=1
tran 1n 4.5u
let vsup = @VDD[dc]
let vhalf = vsup / 2
meas tran tup when v(CMP)=vhalf rise=1 from=2u to=3u
meas tran tdown when v(CMP)=vhalf fall=1 from=3u to=4u
meas tran vlow find v(CMP) at=1.95u
meas tran vhigh find v(CMP) at=2.95u
meas tran voff find v(CMP) at=4.45u
meas tran ion avg i(VDD) from=1.5u to=1.95u
meas tran ioff avg i(VDD) from=4.3u to=4.45u
let t_resolve_up_ns = (tup - 2.0005u) * 1e9
let t_resolve_down_ns = (tdown - 3.0005u) * 1e9
let i_vdd_ua = -ion * 1e6
let i_off_ua = -ioff * 1e6
let cmp_low_v = vlow
let cmp_high_v = vhigh
let cmp_off_v = voff
echo "t_resolve_up_ns = $&t_resolve_up_ns"
echo "t_resolve_down_ns = $&t_resolve_down_ns"
echo "cmp_low_v = $&cmp_low_v"
echo "cmp_high_v = $&cmp_high_v"
echo "cmp_off_v = $&cmp_off_v"
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_off_ua = $&i_off_ua"
.endc
.end
