* Trim DAC static and settling

VDD VDD 0 {vdd}
VEN ENA 0 PWL(0 0 0.1u 0 0.101u {vdd})
VEND ENSRC ENA 0
REN ENSRC EN 1k
IBIAS IB 0 10u

* trim bits, code 0 then 16 then 15
VT0P T0A 0 PWL(0 0 2u 0 2.001u {vdd})
VT1P T1A 0 PWL(0 0 2u 0 2.001u {vdd})
VT2P T2A 0 PWL(0 0 2u 0 2.001u {vdd})
VT3P T3A 0 PWL(0 0 2u 0 2.001u {vdd})
VT4P T4A 0 PWL(0 0 1u 0 1.001u {vdd} 2u {vdd} 2.001u 0)
VHP HA 0 0
VT0D T0B T0A 0
VT1D T1B T1A 0
VT2D T2B T2A 0
VT3D T3B T3A 0
VT4D T4B T4A 0
VHD HB HA 0
RT0 T0B T0 1k
RT1 T1B T1 1k
RT2 T2B T2 1k
RT3 T3B T3 1k
RT4 T4B T4 1k
RH HB HALF 1k

XDAC EN IB T0 T1 T2 T3 T4 HALF VT IT VDD 0 0 trim_dac

* regulator input pair device on VT
VLOAD VDDL 0 {vdd}
XAMP 0 VT AMPS VDDL sg13_lv_pmos w=20u l=1u
IAMP VDDL AMPS 5u

* trim current copy into the mirror diode
VSENSE IT ITD 0
XITD ITD ITD 0 0 sg13_lv_nmos w=1u l=1u

.option reltol=1e-4 method=gear
.save v(VT) i(VSENSE) i(VDD)

.control
set num_threads=1

* sweep every code at DC, with and without the half step
let vsup = @VDD[dc]
let vts = vector(64)
let code = 0
while code < 64
  let b0 = (code % 2) >= 1
  let b1 = (floor(code / 2) % 2) >= 1
  let b2 = (floor(code / 4) % 2) >= 1
  let b3 = (floor(code / 8) % 2) >= 1
  let b4 = (floor(code / 16) % 2) >= 1
  let bh = (floor(code / 32) % 2) >= 1
  alter VT0D dc = b0 * vsup
  alter VT1D dc = b1 * vsup
  alter VT2D dc = b2 * vsup
  alter VT3D dc = b3 * vsup
  alter VT4D dc = b4 * vsup
  alter VHD dc = bh * vsup
  alter VEND dc = vsup
  op
  let vnow = v(VT)
  let inow = i(VSENSE)
  set vnow = "$&vnow"
  set inow = "$&inow"
  destroy all
  let vts[code] = $vnow
  if code = 14
    let it14 = $inow
  end
  let code = code + 1
end

* derive factor, step and DNL
let lsb = (vts[31] - vts[0]) / 31
let dnl = vector(31)
let k = 0
while k < 31
  let dnl[k] = abs((vts[k + 1] - vts[k]) / lsb - 1)
  let k = k + 1
end
let half = vector(32)
let k = 0
while k < 32
  let half[k] = (vts[k + 32] - vts[k]) / lsb
  let k = k + 1
end
let vt_code14_v = vts[14]
let factor_code0 = vts[0] / vts[14]
let factor_code31 = vts[31] / vts[14]
let dnl_max_lsb = maximum(dnl)
let half_step_lsb = mean(half)
let it_code14_ua = it14 * 1e6
let lsb_mv = lsb * 1e3

* settle after the MSB step and the major carry
alter VT0D dc = 0
alter VT1D dc = 0
alter VT2D dc = 0
alter VT3D dc = 0
alter VT4D dc = 0
alter VHD dc = 0
alter VEND dc = 0
tran 1n 3u
meas tran voff find v(VT) at=0.05u
meas tran v16 find v(VT) at=1.95u
meas tran v15 find v(VT) at=2.95u
meas tran ivdd avg i(VDD) from=0.5u to=0.95u
let emsb = abs(v(VT) - v16) / lsb
let ecarry = abs(v(VT) - v15) / lsb
meas tran tmsb when emsb=0.125 cross=last from=1u to=1.95u
meas tran tcarry when ecarry=0.125 cross=last from=2u to=2.95u
let t_settle_msb_ns = (tmsb - 1u) * 1e9
let t_settle_carry_ns = (tcarry - 2u) * 1e9
let vt_off_mv = voff * 1e3
let i_vdd_ua = -ivdd * 1e6

echo "vt_code14_v = $&vt_code14_v"
echo "lsb_mv = $&lsb_mv"
echo "factor_code0 = $&factor_code0"
echo "factor_code31 = $&factor_code31"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "half_step_lsb = $&half_step_lsb"
echo "it_code14_ua = $&it_code14_ua"
echo "t_settle_msb_ns = $&t_settle_msb_ns"
echo "t_settle_carry_ns = $&t_settle_carry_ns"
echo "vt_off_mv = $&vt_off_mv"
echo "i_vdd_ua = $&i_vdd_ua"
.endc
.end
