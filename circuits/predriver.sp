* Switch gate predriver
.subckt predriver DM WIN FWIN READY MAIN0 MAIN1 MAIN2 MAIN3 PE0 PE1 PE2 PE3 MG0 MG1 MG2 MG3 PG0 PG1 PG2 PG3
+ ZO ZD VDD VSS
* Junction areas and perimeters are left at zero, so the kit computes them from w and ng.
* The last stage of each group is weak on purpose. It limits the output current edges, because
* edges much faster than 100 ps ring the pad, the bond wire and the LED junction near 5 GHz and
* hold the simulator at picosecond steps.

* input inverters
XIR READY READYB VDD VSS predriver_inv wn=0.3u wp=0.6u ; static control, minimum size
XIM0 MAIN0 MAINB0 VDD VSS predriver_inv wn=0.3u wp=0.6u ; static control, minimum size
XIM1 MAIN1 MAINB1 VDD VSS predriver_inv wn=0.3u wp=0.6u ; static control, minimum size
XIM2 MAIN2 MAINB2 VDD VSS predriver_inv wn=0.3u wp=0.6u ; static control, minimum size
XIM3 MAIN3 MAINB3 VDD VSS predriver_inv wn=0.3u wp=0.6u ; static control, minimum size
XIP0 PE0 PEB0 VDD VSS predriver_inv wn=0.3u wp=0.6u ; static control, minimum size
XIP1 PE1 PEB1 VDD VSS predriver_inv wn=0.3u wp=0.6u ; static control, minimum size
XIP2 PE2 PEB2 VDD VSS predriver_inv wn=0.3u wp=0.6u ; static control, minimum size
XIP3 PE3 PEB3 VDD VSS predriver_inv wn=0.3u wp=0.6u ; static control, minimum size

* group enables
XEM0 MAINB0 READYB ENM0 VDD VSS predriver_nor2 wn=0.3u wp=0.6u ; static control, minimum size
XEM1 MAINB1 READYB ENM1 VDD VSS predriver_nor2 wn=0.3u wp=0.6u ; static control, minimum size
XEM2 MAINB2 READYB ENM2 VDD VSS predriver_nor2 wn=0.3u wp=0.6u ; static control, minimum size
XEM3 MAINB3 READYB ENM3 VDD VSS predriver_nor2 wn=0.3u wp=0.6u ; static control, minimum size
XEP0 PEB0 READYB ENP0 VDD VSS predriver_nor2 wn=0.3u wp=0.6u ; static control, minimum size
XEP1 PEB1 READYB ENP1 VDD VSS predriver_nor2 wn=0.3u wp=0.6u ; static control, minimum size
XEP2 PEB2 READYB ENP2 VDD VSS predriver_nor2 wn=0.3u wp=0.6u ; static control, minimum size
XEP3 PEB3 READYB ENP3 VDD VSS predriver_nor2 wn=0.3u wp=0.6u ; static control, minimum size

* main group 0, one unit switch
XGM0 DM ENM0 NM0 VDD VSS predriver_nand2 wn=0.6u wp=0.6u ; gates the data with the group enable
XAM0 NM0 AM0 VDD VSS predriver_inv wn=0.3u wp=0.6u ; sized with the others so that the groups switch within 30 ps at tt
XBM0 AM0 BM0 VDD VSS predriver_inv wn=0.7u wp=1.4u ; sized with the others so that the groups switch within 30 ps at tt
XCM0 BM0 MG0 VDD VSS predriver_slew wn=0.74u ngn=2 wp=1.5u ngp=1 ; 1 unit switch gate, about 80 fF with its wire

* main group 1
XGM1 DM ENM1 NM1 VDD VSS predriver_nand2 wn=0.6u wp=0.6u ; gates the data with the group enable
XAM1 NM1 AM1 VDD VSS predriver_inv wn=0.3u wp=0.6u ; sized with the others so that the groups switch within 30 ps at tt
XBM1 AM1 BM1 VDD VSS predriver_inv wn=0.7u wp=1.4u ; sized with the others so that the groups switch within 30 ps at tt
XCM1 BM1 MG1 VDD VSS predriver_slew wn=1.44u ngn=4 wp=2.9u ngp=2 ; 2 unit switch gates, about 145 fF

* main group 2
XGM2 DM ENM2 NM2 VDD VSS predriver_nand2 wn=1u wp=1u ; gates the data with the group enable
XAM2 NM2 AM2 VDD VSS predriver_inv wn=0.8u wp=1.4u ; sized with the others so that the groups switch within 30 ps at tt
XBM2 AM2 BM2 VDD VSS predriver_inv wn=1.2u wp=2.4u ; sized with the others so that the groups switch within 30 ps at tt
XCM2 BM2 MG2 VDD VSS predriver_slew wn=2.54u ngn=6 wp=5.25u ngp=3 ; 4 unit switch gates, about 275 fF

* main group 3, eight unit switches, about 0.5 pF
XGM3 DM ENM3 NM3 VDD VSS predriver_nand2 wn=1.5u wp=1.5u ; gates the data with the group enable
XAM3 NM3 AM3 VDD VSS predriver_inv wn=1.5u wp=2.5u ; sized with the others so that the groups switch within 30 ps at tt
XBM3 AM3 BM3 VDD VSS predriver_inv wn=2.4u wp=4.8u ; sized with the others so that the groups switch within 30 ps at tt
XCM3 BM3 MG3 VDD VSS predriver_slew wn=4.84u ngn=12 wp=9.8u ngp=6 ; 8 unit switch gates, about 530 fF

* pre-emphasis group 0
XGP0 WIN ENP0 NP0 VDD VSS predriver_nand2 wn=0.6u wp=0.6u ; gates the data with the group enable
XAP0 NP0 AP0 VDD VSS predriver_inv wn=0.3u wp=0.6u ; sized with the others so that the groups switch within 30 ps at tt
XBP0 AP0 BP0 VDD VSS predriver_inv wn=0.7u wp=1.4u ; sized with the others so that the groups switch within 30 ps at tt
XCP0 BP0 PG0 VDD VSS predriver_slew wn=0.74u ngn=2 wp=1.5u ngp=1 ; 1 unit switch gate, about 80 fF with its wire

* pre-emphasis group 1
XGP1 WIN ENP1 NP1 VDD VSS predriver_nand2 wn=0.6u wp=0.6u ; gates the data with the group enable
XAP1 NP1 AP1 VDD VSS predriver_inv wn=0.3u wp=0.6u ; sized with the others so that the groups switch within 30 ps at tt
XBP1 AP1 BP1 VDD VSS predriver_inv wn=0.7u wp=1.4u ; sized with the others so that the groups switch within 30 ps at tt
XCP1 BP1 PG1 VDD VSS predriver_slew wn=1.44u ngn=4 wp=2.9u ngp=2 ; 2 unit switch gates, about 145 fF

* pre-emphasis group 2
XGP2 WIN ENP2 NP2 VDD VSS predriver_nand2 wn=1u wp=1u ; gates the data with the group enable
XAP2 NP2 AP2 VDD VSS predriver_inv wn=0.8u wp=1.4u ; sized with the others so that the groups switch within 30 ps at tt
XBP2 AP2 BP2 VDD VSS predriver_inv wn=1.2u wp=2.4u ; sized with the others so that the groups switch within 30 ps at tt
XCP2 BP2 PG2 VDD VSS predriver_slew wn=2.54u ngn=6 wp=5.25u ngp=3 ; 4 unit switch gates, about 275 fF

* pre-emphasis group 3
XGP3 WIN ENP3 NP3 VDD VSS predriver_nand2 wn=1.5u wp=1.5u ; gates the data with the group enable
XAP3 NP3 AP3 VDD VSS predriver_inv wn=1.5u wp=2.5u ; sized with the others so that the groups switch within 30 ps at tt
XBP3 AP3 BP3 VDD VSS predriver_inv wn=2.4u wp=4.8u ; sized with the others so that the groups switch within 30 ps at tt
XCP3 BP3 PG3 VDD VSS predriver_slew wn=4.84u ngn=12 wp=9.8u ngp=6 ; 8 unit switch gates, about 530 fF

* zero cell steering
* ZO stays high until READY, so the search sees the zero cell on OUT. The request passes through a
* copy of group 0's slew stage with a light load, which falls ahead of the main switch gates by
* about the delay of the three steering stages behind it.
XGZ FWIN READY NZ VDD VSS predriver_nand2 wn=0.6u wp=0.6u ; gates the falling window with READY
XCZ NZ CZ VDD VSS predriver_inv wn=0.7u wp=1.4u ; as XBM0
XRZ CZ RZ VDD VSS predriver_slew wn=0.74u ngn=2 wp=1.5u ngp=1 ; as XCM0
XLZ VSS RZ VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 ; gate load on the request's slew node, sets how far the zero request leads the main gates
XSZ RZ SZ VDD VSS predriver_inv wn=0.6u wp=2.4u ; turns near 0.7 V, where the unit switches start to turn off
XTZ SZ TZ VDD VSS predriver_inv wn=4u wp=8u ng=2 ; drives the ZD gate's NAND
XUZ TZ UZ VDD VSS predriver_inv wn=2u wp=4u ; drives the ZO gate's NAND

* make before break
* Each switch gate is a NAND of the request and the other gate, so it leaves its on level only
* after the other gate has crossed the NAND's threshold, and the zero cell's drain always has a
* path. The idle cascode's source floats about 0.55 V above its level in use, and its charge carries
* the zero cell for about 0.2 ns once the idle switch closes. The zero current therefore leaves OUT
* as ZD rises, and a longer overlap would let it return before ZO falls, so the overlap is one stage.
XND TZ ZO ZD VDD VSS predriver_nand2 wn=16u wp=16u ng=8 ; switch gate near 0.4 pF, edges near 80 ps
XNO UZ ZD ZO VDD VSS predriver_nand2 wn=16u wp=16u ng=8 ; as XND

.ends predriver

.subckt predriver_inv A Y VDD VSS wn=0.3u wp=0.6u ng=1
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} ; shortest l for speed, fanout about 4 a stage
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={2*ng} ; 2 wn for equal FO4 edges, 3 wn into the switch gates
.ends predriver_inv

* Slew-limited switch gate driver
* The unit switch turns on and off at 0.55 to 0.7 V of gate at every corner. Both edges come from
* weak devices at the rails, so the instants at which the gate crosses that level move together
* over the corners. A follower that first lifted the gate to VDD - Vth crossed it at once at the
* fast corner and about 0.9 ns later at the slow one, so the ones came out 750 ps wider at fast
* than at slow.
.subckt predriver_slew B Y VDD VSS wn=0.74u ngn=2 wp=1.5u ngp=1
XN Y B VSS VSS sg13_lv_nmos w={wn} l=1u ng={ngn} ; weak pull-down, fingers near 0.4 um track across the groups
XP Y B VDD VDD sg13_lv_pmos w={wp} l=0.5u ng={ngp} ; weak pull-up, fingers near 1.6 um
.ends predriver_slew

.subckt predriver_nand2 A B Y VDD VSS wn=0.6u wp=0.6u ng=1
XNA Y A X VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} ; data input on top, two in series
XNB X B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} ; static enable, two in series
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} ; parallel pull-up
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng} ; parallel pull-up
.ends predriver_nand2

.subckt predriver_nor2 A B Y VDD VSS wn=0.3u wp=0.6u
XPA Y A X VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ; static path, speed irrelevant
XPB X B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ; static path, speed irrelevant
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ; static path, minimum
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ; static path, minimum
.ends predriver_nor2
