* Output array compliance at main code 12

* supply and gate lines through 1 kohm, main code 12, pre-emphasis off
vvdd vdd 0 {vdd}
rmg3 vdd mg3 1k
rmg2 vdd mg2 1k
rmg1 0 mg1 1k
rmg0 0 mg0 1k
rpg3 0 pg3 1k
rpg2 0 pg2 1k
rpg1 0 pg1 1k
rpg0 0 pg0 1k

* zero cell to OUT, main reference at full speed
rzo vdd zo 1k
rzd 0 zd 1k
rsph vdd sph 1k

* cascode and zero-cell gates at the levels that out_bias and zero_amp give at the slow corner
vcasin vcasin 0 1.26
rvcas vcasin vcas 10k
vczin vczin 0 1.28
rvcz vczin vcz 10k
vzgin vzgin 0 0.63
rzg vzgin zg 1k

* mirror references fed 880 uA and 970 uA from VDD
* Each source is the Norton equivalent of out_bias's cascoded PMOS copy at the slow corner, whose
* output resistance a DC run of out_bias alone put at 37 kohm (NBM) and 33 kohm (NBP). The source
* values give the nominal currents with the reference lines near 0.6 V.
vfm vdd fm 0
inbm fm nbm 867u
rnbm fm nbm 37k
vfp vdd fp 0
inbp fp nbp 956u
rnbp fp nbp 33k

* array alone, ZS left to its own resistor
xarray out mg0 mg1 mg2 mg3 pg0 pg1 pg2 pg3 zo zd sph nbm nbp vcas vcz zg zs vdd 0 output_array

* output through the bond wire and pad
vout led 0 1.0
lbond led out 1n
cpad out 0 1p

.control
set num_threads=1
save i(vout) v(zs) v(nbm) v(nbp) i(vfm) i(vfp)

* hold the output at 1.0 V, then 0.6 V
op
alter vout dc = 0.6
op

* report
let i_one_1v0 = -op1.i(vout)
let i_one_0v6 = -op2.i(vout)
let nbm_v_1v0 = op1.v(nbm)
let nbp_v_1v0 = op1.v(nbp)
let i_nbm_ua = 1e6 * op1.i(vfm)
let i_nbp_ua = 1e6 * op1.i(vfp)
let i_zero_ma_1v0 = 1e3 * op1.v(zs) / 200
let i_zero_ma_0v6 = 1e3 * op2.v(zs) / 200
echo "i_one_1v0 = $&i_one_1v0" > one_level.txt
echo "i_one_0v6 = $&i_one_0v6" >> one_level.txt
print nbm_v_1v0 nbp_v_1v0 i_nbm_ua i_nbp_ua i_zero_ma_1v0 i_zero_ma_0v6
.endc
.end
