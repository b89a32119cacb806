* Output stage bias
.subckt out_bias EN SPEED IB IT ZS VCAS VCZ NBM NBP VDD VDDH VSS
* Junction areas and perimeters are left at 0, so the kit computes them from w and ng.

* buffer control inputs
XIE1P ENB0 EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XIE1N ENB0 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XIE2P ENP ENB0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XIE2N ENP ENB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XISP SPB SPEED VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XISN SPB SPEED VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter

* hold IB and detect its current
XPB IB IB VDD VDD sg13_lv_pmos w=2u l=1u m=5 $ 10 uA, gm/ID 10, l 1u
XPBD BIASOK IB VDD VDD sg13_lv_pmos w=2u l=1u $ 2 uA copy of IB
* The load has its gates at VDD, so its current grows as the square of VDD. Four long devices
* in series keep it at 0.26 to 0.75 uA over the corners and 1.08 to 1.32 V, under half of the
* smallest copy of IB. Two of them took 3 uA at 1.32 V and held BIASOK low.
XNBD1 BIASOK VDD BD1 VSS sg13_lv_nmos w=0.5u l=20u $ load, a quarter of the series length
XNBD2 BD1 VDD BD2 VSS sg13_lv_nmos w=0.5u l=20u $ load, a quarter of the series length
XNBD3 BD2 VDD BD3 VSS sg13_lv_nmos w=0.5u l=20u $ load, a quarter of the series length
XNBD4 BD3 VDD VSS VSS sg13_lv_nmos w=0.5u l=20u $ load, a quarter of the series length

* enable only with EN high and IB flowing
XGA1P ENBI ENP VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum gate
XGA2P ENBI BIASOK VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum gate
XGA1N ENBI ENP GA VSS sg13_lv_nmos w=1u l=0.13u $ minimum gate
XGA2N GA BIASOK VSS VSS sg13_lv_nmos w=1u l=0.13u $ minimum gate
XGIP ENI ENBI VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XGIN ENI ENBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter

* bias the mirror cascodes
XPV VBC IB VDD VDD sg13_lv_pmos w=2u l=1u $ 2 uA copy of IB
XNV VBC VBC VSS VSS sg13_lv_nmos w=0.5u l=2u $ gm/ID 8 at 2 uA puts NT near 0.16 V

* take IT
* The IT diode and every copy run at the same drain voltage under a cascode, because these
* lv devices lose about 20 percent per 0.4 V of drain voltage even at l=1u.
XNTC IT VBC NT VSS sg13_lv_nmos w=12u l=0.5u $ gm/ID 20 cascode, 0.8 uA/um
XNT NT IT VSS VSS sg13_lv_nmos w=3u l=1u m=2 $ gm/ID 15, 1.7 uA/um, l 1u
XNTO IT ENBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown, off state only

* source the mirror references
XNR NR IT VSS VSS sg13_lv_nmos w=3u l=1u $ 5 uA copy of IT
XNRC PD VBC NR VSS sg13_lv_nmos w=6u l=0.5u $ cascode at the IT density
XPD PD PD VDD VDD sg13_lv_pmos w=2u l=1u m=4 $ 5 uA, gm/ID 13, l 1u
XPDO PD ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ pullup, off state only
XPM NBM PD VDD VDD sg13_lv_pmos w=2u l=1u m=30 $ 37.5 uA, 30 fingers of the diode
XPP PS PD VDD VDD sg13_lv_pmos w=2u l=1u m=25 $ 31.25 uA, 25 fingers of the diode
XPPS NBP SPB PS VDD sg13_lv_pmos w=4u l=0.13u $ switch, 40 mV at 31 uA
XNMO NBM ENBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown, off state only
XNPO1 NBP ENBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown, off state only
XNPO2 NBP SPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown, off state only

* source the cascode chains from VDDH
XNH NH IT VSS VSS sg13_lv_nmos w=3u l=1u $ 5 uA copy of IT
XNHK HC VBC NH VSS sg13_lv_nmos w=6u l=0.5u $ cascode, drain sees VDDH - 1 V
XNHC HD VDD HC VSS sg13_hv_nmos w=2u l=0.45u $ shields the lv copy from VDDH
XPH HD HD VDDH VDDH sg13_hv_pmos w=2.5u l=1u $ 5 uA, gm/ID 6, Vsd headroom is large
XPHC VCAS HD VDDH VDDH sg13_hv_pmos w=5u l=1u $ 10 uA into VCAS
XPHZ VCZ HD VDDH VDDH sg13_hv_pmos w=5u l=1u $ 10 uA into VCZ

* set VCAS 0.3 V above the unit cascode's Vgs
* Both resistors are set about 45 mV high because the one-finger replicas run at a lower Vgs
* than the wide cascodes they copy.
XCD VCAS VCAS CX VSS sg13_hv_nmos w=2u l=0.45u $ unit cascode density, 5 uA/um
XCR CX VSS VSS rppd w=0.5u l=76u b=0 $ about 40 kohm, 0.4 V at 10 uA
XCO VCAS ENBI VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulldown, hv because VCAS comes from VDDH

* set VCZ 0.15 V above ZS
* The chain current leaves ZS again through XZK, so the zero cell's resistor sees only the mismatch.
XZD VCZ VCZ ZX VSS sg13_hv_nmos w=1.6u l=0.45u $ zero cascode density, 6.25 uA/um
XZR ZX ZS VSS rppd w=0.5u l=38.8u b=0 $ 20 kohm, 0.2 V at 10 uA
XZK ZS IT VSS VSS sg13_lv_nmos w=3u l=1u m=2 $ 10 uA, drain at ZS near 0.2 V
XZO VCZ ENBI VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulldown, hv because VCZ comes from VDDH

.ends out_bias
