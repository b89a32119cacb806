* Zero-level regulator amplifier
.subckt zero_amp EN IB INP INM OUT VDD VSS
* Junction areas and perimeters are left at 0, so the kit computes them from w and ng.

* buffer enable
XIE1P ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XIE1N ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XIE2P ENP ENB VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XIE2N ENP ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter

* hold IB
XPB IB IB VDD VDD sg13_lv_pmos w=5u l=0.5u m=2 $ 10 uA, gm/ID 14, l 0.5u
XPBO IB ENP VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ pullup, off state only

* input stage
XPT TAIL IB VDD VDD sg13_lv_pmos w=5u l=0.5u m=4 $ 20 uA tail
XP1 D1 INP TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=2 $ gm/ID 18 at 10 uA, l 0.5u
XP2 D2 INM TAIL TAIL sg13_lv_pmos w=16u l=0.5u ng=2 $ gm/ID 18 at 10 uA, l 0.5u
XN1 D1 D2 VSS VSS sg13_lv_nmos w=2u l=0.5u $ 10 uA load, 5 uA/um
XN2 D2 D2 VSS VSS sg13_lv_nmos w=2u l=0.5u $ 10 uA load, 5 uA/um
XN1O D1 ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown, off state only

* output stage
XPO OUT IB VDD VDD sg13_lv_pmos w=5u l=0.5u m=16 $ 80 uA, Vdsat 0.13 V keeps ZG headroom
XNO OUT D1 VSS VSS sg13_lv_nmos w=16u l=0.5u ng=2 $ 80 uA at the load density, gm 0.9 mS
XNOO OUT ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ pulldown, off state only

* Miller compensation with nulling resistor
XRZ OUT CZ VSS rppd w=1u l=7.8u b=0 $ about 2 kohm, cancels the right-half-plane zero
XCC CZ D1 cap_cmim w=29u l=29u $ 1.3 pF sets the crossover near 11 MHz

.ends zero_amp
