* Output headroom detector
.subckt headroom EN OUT VDDH_OK OUT_OK VDD VDDH VSS
* Junction areas and perimeters are left at zero, so the kit computes them from w and ng.
* Every trip point is a ratio of rhigh units times VDD, so no bias current or threshold voltage
* sets it. The bias current sets only the speed.

* enable inverters
XPEN1 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNEN1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPEN2 ENI ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNEN2 ENI ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static

* bias from VDD through 440 kohm
XPBS BR ENB VDD VDD sg13_lv_pmos w=1u l=0.13u $ switch, 20 mV at 2 uA
XRB1 BR RB1 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit of every divider
XRB2 RB1 RB2 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRB3 RB2 RB3 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRB4 RB3 NB VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit, about 2 uA from VDD less one Vgs
XNB NB NB VSS VSS sg13_lv_nmos w=2u l=2u $ gm/ID 15 at 2 uA, 1 uA/um at l 2u
XNBO NB ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ pulldown, off state only

* VDDH divider, 24 units with the tap 13 units up
* The tap and every node of the string rise to VDDH when the bottom switch is off, so each
* device on them is hv.
XRH24 VDDH H23 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit, 1.4 uA at 3.6 V
XRH23 H23 H22 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH22 H22 H21 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH21 H21 H20 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH20 H20 H19 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH19 H19 H18 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH18 H18 H17 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH17 H17 H16 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH16 H16 H15 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH15 H15 H14 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH14 H14 H13 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH13 H13 H12 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH12 H12 H11 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH11 H11 H10 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH10 H10 H9 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH9 H9 H8 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH8 H8 H7 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH7 H7 H6 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH6 H6 H5 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH5 H5 H4 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH4 H4 H3 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH3 H3 H2 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH2 H2 H1 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRH1 H1 HS VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit

* string switch
* With EN low the string floats to VDDH, 3.6 V at most, which is over the 3.0 V that the kit's
* hv model allows between drain and source or gate. A cascode with its gate at VDD takes the
* drop and holds the switch drain at VDD less about 0.2 V.
XHSC HS VDD HSW VSS sg13_hv_nmos w=4u l=0.45u $ cascode, about 1 kohm in triode against 2.6 Mohm
XHS HSW ENI VSS VSS sg13_hv_nmos w=2u l=0.45u $ switch, 1 kohm against 2.6 Mohm

* VDDH hysteresis
* With VDDH low the bottom three units are shorted, so the tap is 10/21 of VDDH and the
* condition rises at 2.10 x VDD. Once it holds, the tap is 13/24 and it falls at 1.85 x VDD.
* The gap of 0.25 x VDD (270 mV at 1.08 V) exceeds the 205 mV that a 13.7 mA load step makes
* in 15 ohm of rail impedance.
XHY H3 LOWH HS VSS sg13_hv_nmos w=4u l=0.45u $ about 3 kohm at the slow corner, 1% of the three units

* compare the tap with VDD
* The tap drives the output side, so the node that is pulled up while disabled already reads
* VDDH low when EN rises, and no path runs through the pair.
XHT HT NB VSS VSS sg13_lv_nmos w=2u l=2u $ 2 uA tail, copy of XNB
* The pair sits in an isolated p-well tied to the tail, because the tap rises to VDDH with EN
* low and its gate would otherwise see 3.6 V to the substrate.
XHA HO H13 HT HT sg13_hv_nmos w=4u l=1u $ gm/ID 20 at 1 uA, 4 um2 for a few mV of offset
XHB HA VDD HT HT sg13_hv_nmos w=4u l=1u $ as XHA
XHLA HA HA VDD VDD sg13_lv_pmos w=4u l=1u $ mirror diode, gm/ID 20 leaves XHB 0.25 V of drain at the slow corner
XHLB HO HA VDD VDD sg13_lv_pmos w=4u l=1u $ mirror output
XHOO HO ENI VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ pullup, off state only

* second stage
* HO falls only to the tail node, about 0.55 V, so a copy of the mirror diode against half the
* tail current restores full swing. Its balance point tracks the diode, not an inverter threshold.
XH2P HG HO VDD VDD sg13_lv_pmos w=4u l=1u $ copy of XHLA, 1 uA at balance
XH2N HG NB VSS VSS sg13_lv_nmos w=1u l=2u $ half of XNB, 1 uA
XH2O HG ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ pulldown, off state only

* decide on VDDH
XHIP LOWH HG VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ long channel limits the crossover current
XHIN LOWH HG VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel limits the crossover current
XHGP GOODH LOWH VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XHGN GOODH LOWH VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static

* VDD divider, 10 units with the tap 7 units up
XRD10 VDD D9 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit, 1.1 uA at 1.2 V
XRD9 D9 D8 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRD8 D8 D7 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRD7 D7 D6 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRD6 D6 D5 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRD5 D5 D4 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRD4 D4 D3 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRD3 D3 D2 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRD2 D2 D1 VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XRD1 D1 DS VSS rhigh w=0.5u l=34u b=0 $ 110 kohm unit
XDS DS ENI VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch, under 1 kohm against 1.1 Mohm

* OUT hysteresis
* With OUT low the reference is 0.70 x VDD. Once OUT holds, the bottom two units are shorted
* and the reference is 0.625 x VDD, which stays above the 0.6 V that the zero cell needs.
XDY D2 GOODO DS VSS sg13_lv_nmos w=1u l=0.13u $ under 1 kohm against 220 kohm

* bias the OUT pair from VDDH
* The pair runs from VDDH because OUT and 0.7 x VDD are too low for an hv NMOS pair at the
* slow corner. With VDDH too low for its tail, both branches stop and OUT reads low.
XOS OSK NB VSS VSS sg13_lv_nmos w=2u l=2u $ 2 uA copy of XNB
XOSC OSH VDD OSK VSS sg13_hv_nmos w=2u l=0.45u $ cascode, shields the lv copy from VDDH
XOP OSH OSH VDDH VDDH sg13_hv_pmos w=8u l=1u $ diode, 0.25 uA/um, gm/ID 13
XOT OT OSH VDDH VDDH sg13_hv_pmos w=8u l=1u $ 2 uA tail, copy of XOP

* compare OUT with the reference
XOA OA OUT OT OT sg13_hv_pmos w=4u l=1u $ gm/ID 13 at 1 uA, own well at the tail, gate on OUT up to 3.6 V
XOB ORF D7 OT OT sg13_hv_pmos w=4u l=1u $ as XOA
XOLA OA OA VSS VSS sg13_lv_nmos w=2u l=2u $ diode load, holds the pair drain near 0.3 V
XOLB ORF ORF VSS VSS sg13_lv_nmos w=2u l=2u $ diode load, as XOLA

* fold both branches into one node
XOMR OM ORF VSS VSS sg13_lv_nmos w=2u l=2u $ copy of the reference branch
XOPM OM OM VDD VDD sg13_lv_pmos w=4u l=1u $ mirror diode, gm/ID 20 at 1 uA
XOPX OX OM VDD VDD sg13_lv_pmos w=4u l=1u $ sources the reference branch into OX
XOMA OX OA VSS VSS sg13_lv_nmos w=2u l=2u $ sinks the OUT branch from OX
XOW OX NB VSS VSS sg13_lv_nmos w=0.15u l=8u $ 2% of the tail, reads low while the pair is off
XOXO OX ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ pulldown, off state only

* decide on OUT
XOIP BADO OX VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ long channel limits the crossover current
XOIN BADO OX VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel limits the crossover current
XOGP GOODO BADO VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XOGN GOODO BADO VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static

* gate both flags with the enable
XHNP1 HOKB GOODH VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND of EN and the VDDH decision
XHNP2 HOKB ENI VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND of EN and the VDDH decision
XHNN1 HOKB GOODH HNN VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND of EN and the VDDH decision
XHNN2 HNN ENI VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND of EN and the VDDH decision
XHDP VDDH_OK HOKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ output inverter
XHDN VDDH_OK HOKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ output inverter
XONP1 OOKB GOODO VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND of EN and the OUT decision
XONP2 OOKB ENI VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND of EN and the OUT decision
XONN1 OOKB GOODO ONN VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND of EN and the OUT decision
XONN2 ONN ENI VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND of EN and the OUT decision
XODP OUT_OK OOKB VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ output inverter
XODN OUT_OK OOKB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ output inverter
.ends headroom
