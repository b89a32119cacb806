* CML data receiver
.subckt rx_cml DP DN SPEED IB D VDD VSS
* Junction areas and perimeters are left at zero, so the kit computes them from w and ng.

* speed input
XSPN SPEEDB SPEED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static input, minimum
XSPP SPEEDB SPEED VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static input, twice the nmos

* bias, 20 uA reference at high speed and 5 uA at low speed
XBD IB IB VDD VDD sg13_lv_pmos w=6u l=0.5u ; 10 uA at 0.49 V source-gate
XBA NB IB VDD VDD sg13_lv_pmos w=3u l=0.5u ; half the diode, 5 uA always
XBH BH IB VDD VDD sg13_lv_pmos w=3u l=0.5u m=3 ; three halves, 15 uA
XBS NB SPEEDB BH VDD sg13_lv_pmos w=1u l=0.13u ; switch, 15 uA at a few mV
XBN NB NB VSS VSS sg13_lv_nmos w=2u l=0.5u ; 10 uA/um, gm/ID 10 at 20 uA

* CML pair
* The tails follow the reference, so SPEED low scales every tail to a quarter.
XTC CS NB VSS VSS sg13_lv_nmos w=2u l=0.5u m=14 ; 14 reference copies, 290 uA
XPA ON DP CS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; 36 uA/um, a tenth of the 348 uA/um peak-fT density
XPB OP DN CS VSS sg13_lv_nmos w=8u l=0.13u ng=2 ; matches XPA

* loads, bypassed in part at high speed
XRA ON LA VSS rppd w=1u l=4.5u b=0 ; 1.23 kohm, with the bypass 0.5 V swing at 290 uA
XRB OP LB VSS rppd w=1u l=4.5u b=0 ; matches XRA
XRC LA VDD VSS rppd w=1u l=14.2u b=0 ; 3.72 kohm, 0.43 V swing at 75 uA in total
XRD LB VDD VSS rppd w=1u l=14.2u b=0 ; matches XRC
XSA LA SPEEDB VDD VDD sg13_lv_pmos w=4u l=0.13u ; bypass, about 0.5 kohm across XRC
XSB LB SPEEDB VDD VDD sg13_lv_pmos w=4u l=0.13u ; matches XSA

* converter pair
XTK KS NB VSS VSS sg13_lv_nmos w=2u l=0.5u m=4 ; four reference copies, 85 uA
XKA KA OP KS VSS sg13_lv_nmos w=4u l=0.13u ; 20 uA/um, steered fully by 0.4 V
XKB KB ON KS VSS sg13_lv_nmos w=4u l=0.13u ; matches XKA
XLA KA KA VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; 10 uA/um, gm/ID 10, keeps the pair drains high
XLB KB KB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; matches XLA

* rail-to-rail output, pull-up from KA and pull-down from KB through a mirror
XUP CO KA VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; 1:1 with XLA
XUM KM KB VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 ; 1:1 with XLB
XDM KM KM VSS VSS sg13_lv_nmos w=3u l=0.13u ; 27 uA/um at 80 uA
XDN CO KM VSS VSS sg13_lv_nmos w=3u l=0.13u ; 1:1 with XDM
XLK CO VDD VSS VSS sg13_lv_nmos w=0.15u l=8u ; keeps CO low with no bias, well under 1 uA

* output inverters
XI1N CB CO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; FO4-table unit
XI1P CB CO VDD VDD sg13_lv_pmos w=1u l=0.13u ; FO4-table unit
XI2N D CB VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives the pulse generator input
XI2P D CB VDD VDD sg13_lv_pmos w=2u l=0.13u ; twice the nmos

.ends rx_cml
