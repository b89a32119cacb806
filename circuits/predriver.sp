* Switch gate predriver
.subckt predriver DM WIN READY MAIN0 MAIN1 MAIN2 MAIN3 PE0 PE1 PE2 PE3 MG0 MG1 MG2 MG3 PG0 PG1 PG2 PG3 VDD VSS
* Junction areas and perimeters are left at zero, so the kit computes them from w and ng.
* Wide devices are split into fingers of about 4 um. Single fingers of 16 to 48 um made
* group 3 rise late and slowly.

* input inverters
XIR READY READYB VDD VSS predriver_inv wn=0.3u wp=0.6u
XIM0 MAIN0 MAINB0 VDD VSS predriver_inv wn=0.3u wp=0.6u
XIM1 MAIN1 MAINB1 VDD VSS predriver_inv wn=0.3u wp=0.6u
XIM2 MAIN2 MAINB2 VDD VSS predriver_inv wn=0.3u wp=0.6u
XIM3 MAIN3 MAINB3 VDD VSS predriver_inv wn=0.3u wp=0.6u
XIP0 PE0 PEB0 VDD VSS predriver_inv wn=0.3u wp=0.6u
XIP1 PE1 PEB1 VDD VSS predriver_inv wn=0.3u wp=0.6u
XIP2 PE2 PEB2 VDD VSS predriver_inv wn=0.3u wp=0.6u
XIP3 PE3 PEB3 VDD VSS predriver_inv wn=0.3u wp=0.6u

* group enables
XEM0 MAINB0 READYB ENM0 VDD VSS predriver_nor2 wn=0.3u wp=0.6u
XEM1 MAINB1 READYB ENM1 VDD VSS predriver_nor2 wn=0.3u wp=0.6u
XEM2 MAINB2 READYB ENM2 VDD VSS predriver_nor2 wn=0.3u wp=0.6u
XEM3 MAINB3 READYB ENM3 VDD VSS predriver_nor2 wn=0.3u wp=0.6u
XEP0 PEB0 READYB ENP0 VDD VSS predriver_nor2 wn=0.3u wp=0.6u
XEP1 PEB1 READYB ENP1 VDD VSS predriver_nor2 wn=0.3u wp=0.6u
XEP2 PEB2 READYB ENP2 VDD VSS predriver_nor2 wn=0.3u wp=0.6u
XEP3 PEB3 READYB ENP3 VDD VSS predriver_nor2 wn=0.3u wp=0.6u

* main group 0, one unit switch
XGM0 DM ENM0 NM0 VDD VSS predriver_nand2 wn=0.6u wp=0.6u
XAM0 NM0 AM0 VDD VSS predriver_inv wn=0.3u wp=0.6u
XBM0 AM0 BM0 VDD VSS predriver_inv wn=0.6u wp=1.2u
XCM0 BM0 MG0 VDD VSS predriver_inv wn=2u wp=6u

* main group 1
XGM1 DM ENM1 NM1 VDD VSS predriver_nand2 wn=0.6u wp=0.6u
XAM1 NM1 AM1 VDD VSS predriver_inv wn=0.4u wp=0.8u
XBM1 AM1 BM1 VDD VSS predriver_inv wn=1.2u wp=2.4u
XCM1 BM1 MG1 VDD VSS predriver_inv wn=4u wp=12u ng=1

* main group 2
XGM2 DM ENM2 NM2 VDD VSS predriver_nand2 wn=1u wp=1u
XAM2 NM2 AM2 VDD VSS predriver_inv wn=0.75u wp=1.5u
XBM2 AM2 BM2 VDD VSS predriver_inv wn=2.5u wp=5u
XCM2 BM2 MG2 VDD VSS predriver_inv wn=8u wp=24u ng=2

* main group 3, eight unit switches, about 0.5 pF
XGM3 DM ENM3 NM3 VDD VSS predriver_nand2 wn=1.5u wp=1.5u
XAM3 NM3 AM3 VDD VSS predriver_inv wn=1.5u wp=3u
XBM3 AM3 BM3 VDD VSS predriver_inv wn=5u wp=10u ng=1
XCM3 BM3 MG3 VDD VSS predriver_inv wn=16u wp=48u ng=4

* pre-emphasis group 0
XGP0 WIN ENP0 NP0 VDD VSS predriver_nand2 wn=0.6u wp=0.6u
XAP0 NP0 AP0 VDD VSS predriver_inv wn=0.3u wp=0.6u
XBP0 AP0 BP0 VDD VSS predriver_inv wn=0.6u wp=1.2u
XCP0 BP0 PG0 VDD VSS predriver_inv wn=2u wp=6u

* pre-emphasis group 1
XGP1 WIN ENP1 NP1 VDD VSS predriver_nand2 wn=0.6u wp=0.6u
XAP1 NP1 AP1 VDD VSS predriver_inv wn=0.4u wp=0.8u
XBP1 AP1 BP1 VDD VSS predriver_inv wn=1.2u wp=2.4u
XCP1 BP1 PG1 VDD VSS predriver_inv wn=4u wp=12u ng=1

* pre-emphasis group 2
XGP2 WIN ENP2 NP2 VDD VSS predriver_nand2 wn=1u wp=1u
XAP2 NP2 AP2 VDD VSS predriver_inv wn=0.75u wp=1.5u
XBP2 AP2 BP2 VDD VSS predriver_inv wn=2.5u wp=5u
XCP2 BP2 PG2 VDD VSS predriver_inv wn=8u wp=24u ng=2

* pre-emphasis group 3
XGP3 WIN ENP3 NP3 VDD VSS predriver_nand2 wn=1.5u wp=1.5u
XAP3 NP3 AP3 VDD VSS predriver_inv wn=1.5u wp=3u
XBP3 AP3 BP3 VDD VSS predriver_inv wn=5u wp=10u ng=1
XCP3 BP3 PG3 VDD VSS predriver_inv wn=16u wp=48u ng=4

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
