* Switch gate predriver
.subckt predriver DM WIN READY MAIN0 MAIN1 MAIN2 MAIN3 PE0 PE1 PE2 PE3 MG0 MG1 MG2 MG3 PG0 PG1 PG2 PG3 VDD VSS
* Junction areas and perimeters are left at zero, so the kit computes them from w and ng.
* Wide devices are split into fingers of about 4 um. Single fingers of 16 to 48 um made
* group 3 rise late and slowly.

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
XAM0 NM0 AM0 VDD VSS predriver_inv wn=0.3u wp=0.6u ; about a third of the next stage
XBM0 AM0 BM0 VDD VSS predriver_inv wn=0.6u wp=1.2u ; about a third of the last stage
XCM0 BM0 MG0 VDD VSS predriver_inv wn=2u wp=6u ; 1 unit switch gate, about 60 fF, 2u of nmos per unit

* main group 1
XGM1 DM ENM1 NM1 VDD VSS predriver_nand2 wn=0.6u wp=0.6u ; gates the data with the group enable
XAM1 NM1 AM1 VDD VSS predriver_inv wn=0.4u wp=0.8u ; about a third of the next stage
XBM1 AM1 BM1 VDD VSS predriver_inv wn=1.2u wp=2.4u ; about a third of the last stage
XCM1 BM1 MG1 VDD VSS predriver_inv wn=4u wp=12u ng=1 ; 2 unit switch gates, about 120 fF, 2u of nmos per unit

* main group 2
XGM2 DM ENM2 NM2 VDD VSS predriver_nand2 wn=1u wp=1u ; gates the data with the group enable
XAM2 NM2 AM2 VDD VSS predriver_inv wn=0.75u wp=1.5u ; about a third of the next stage
XBM2 AM2 BM2 VDD VSS predriver_inv wn=2.5u wp=5u ; about a third of the last stage
XCM2 BM2 MG2 VDD VSS predriver_inv wn=8u wp=24u ng=2 ; 4 unit switch gates, about 240 fF, 2u of nmos per unit

* main group 3, eight unit switches, about 0.5 pF
XGM3 DM ENM3 NM3 VDD VSS predriver_nand2 wn=1.5u wp=1.5u ; gates the data with the group enable
XAM3 NM3 AM3 VDD VSS predriver_inv wn=1.5u wp=3u ; about a third of the next stage
XBM3 AM3 BM3 VDD VSS predriver_inv wn=5u wp=10u ng=1 ; about a third of the last stage
XCM3 BM3 MG3 VDD VSS predriver_inv wn=16u wp=48u ng=4 ; 8 unit switch gates, about 480 fF, 2u of nmos per unit

* pre-emphasis group 0
XGP0 WIN ENP0 NP0 VDD VSS predriver_nand2 wn=0.6u wp=0.6u ; gates the data with the group enable
XAP0 NP0 AP0 VDD VSS predriver_inv wn=0.3u wp=0.6u ; about a third of the next stage
XBP0 AP0 BP0 VDD VSS predriver_inv wn=0.6u wp=1.2u ; about a third of the last stage
XCP0 BP0 PG0 VDD VSS predriver_inv wn=2u wp=6u ; 1 unit switch gate, about 60 fF, 2u of nmos per unit

* pre-emphasis group 1
XGP1 WIN ENP1 NP1 VDD VSS predriver_nand2 wn=0.6u wp=0.6u ; gates the data with the group enable
XAP1 NP1 AP1 VDD VSS predriver_inv wn=0.4u wp=0.8u ; about a third of the next stage
XBP1 AP1 BP1 VDD VSS predriver_inv wn=1.2u wp=2.4u ; about a third of the last stage
XCP1 BP1 PG1 VDD VSS predriver_inv wn=4u wp=12u ng=1 ; 2 unit switch gates, about 120 fF, 2u of nmos per unit

* pre-emphasis group 2
XGP2 WIN ENP2 NP2 VDD VSS predriver_nand2 wn=1u wp=1u ; gates the data with the group enable
XAP2 NP2 AP2 VDD VSS predriver_inv wn=0.75u wp=1.5u ; about a third of the next stage
XBP2 AP2 BP2 VDD VSS predriver_inv wn=2.5u wp=5u ; about a third of the last stage
XCP2 BP2 PG2 VDD VSS predriver_inv wn=8u wp=24u ng=2 ; 4 unit switch gates, about 240 fF, 2u of nmos per unit

* pre-emphasis group 3
XGP3 WIN ENP3 NP3 VDD VSS predriver_nand2 wn=1.5u wp=1.5u ; gates the data with the group enable
XAP3 NP3 AP3 VDD VSS predriver_inv wn=1.5u wp=3u ; about a third of the next stage
XBP3 AP3 BP3 VDD VSS predriver_inv wn=5u wp=10u ng=1 ; about a third of the last stage
XCP3 BP3 PG3 VDD VSS predriver_inv wn=16u wp=48u ng=4 ; 8 unit switch gates, about 480 fF, 2u of nmos per unit

.ends predriver

.subckt predriver_inv A Y VDD VSS wn=0.3u wp=0.6u ng=1
XN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng} ; shortest l for speed, fanout about 4 a stage
XP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={2*ng} ; 2 wn for equal FO4 edges, 3 wn into the switch gates
.ends predriver_inv

.subckt predriver_nand2 A B Y VDD VSS wn=0.6u wp=0.6u
XNA Y A X VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ; data input on top, two in series
XNB X B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ; static enable, two in series
XPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ; parallel pull-up
XPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ; parallel pull-up
.ends predriver_nand2

.subckt predriver_nor2 A B Y VDD VSS wn=0.3u wp=0.6u
XPA Y A X VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ; static path, speed irrelevant
XPB X B VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1 ; static path, speed irrelevant
XNA Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ; static path, minimum
XNB Y B VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1 ; static path, minimum
.ends predriver_nor2
