* Constant-gm bias generator
.subckt bias_gen EN IRX IPG IPF IOB IDAC IAMP ICMP VDD VSS
* Junction areas and perimeters are left at zero, so the kit computes them from w and ng.

* enable inverters
XPEN1 ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic, static
XNEN1 ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic, static
XPEN2 ENI ENB VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum logic, static
XNEN2 ENI ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum logic, static

* core mirror
XP3 VNC VP VDD VDD sg13_lv_pmos w=16u l=4u ng=2 $ gm/ID 10.5 at 4.8 uA, l 4u keeps the supply pull under 1%
XP4 VP VP VDD VDD sg13_lv_pmos w=16u l=4u ng=2 $ matches XP3

* core pair, ratio 8
XN1 VN VN VSS VSS sg13_lv_nmos w=80u l=1u ng=8 $ gm/ID 29.5 at 4.8 uA, weak inversion so the current is PTAT over rsil
XND VNC VNC VN VSS sg13_lv_nmos w=5u l=1u $ gm/ID 18, sets the cascode gate one Vgs above VN
XN2A D2 VN RS VSS sg13_lv_nmos w=80u l=1u ng=8 $ one of eight copies of XN1, gm/ID 31
XN2B D2 VN RS VSS sg13_lv_nmos w=80u l=1u ng=8 $ copy of XN2A
XN2C D2 VN RS VSS sg13_lv_nmos w=80u l=1u ng=8 $ copy of XN2A
XN2D D2 VN RS VSS sg13_lv_nmos w=80u l=1u ng=8 $ copy of XN2A
XN2E D2 VN RS VSS sg13_lv_nmos w=80u l=1u ng=8 $ copy of XN2A
XN2F D2 VN RS VSS sg13_lv_nmos w=80u l=1u ng=8 $ copy of XN2A
XN2G D2 VN RS VSS sg13_lv_nmos w=80u l=1u ng=8 $ copy of XN2A
XN2H D2 VN RS VSS sg13_lv_nmos w=80u l=1u ng=8 $ copy of XN2A
* The cascode is four times wider than XND, so D2 sits about 80 mV above VN. At the fast corner VN
* falls to 0.08 V, and without this lift the pair drops out of saturation and the current sags.
XNC2 VP VNC D2 VSS sg13_lv_nmos w=20u l=1u ng=2 $ gm/ID 24, holds XN2 drain against supply steps

* core resistor
XR1 RS R1 VSS rsil w=0.5u l=93u b=0 $ 12.7 kohm in ten segments sets 4.8 uA from 60 mV
XR2 R1 R2 VSS rsil w=0.5u l=93u b=0 $ segment of the core resistor
XR3 R2 R3 VSS rsil w=0.5u l=93u b=0 $ segment of the core resistor
XR4 R3 R4 VSS rsil w=0.5u l=93u b=0 $ segment of the core resistor
XR5 R4 R5 VSS rsil w=0.5u l=93u b=0 $ segment of the core resistor
XR6 R5 R6 VSS rsil w=0.5u l=93u b=0 $ segment of the core resistor
XR7 R6 R7 VSS rsil w=0.5u l=93u b=0 $ segment of the core resistor
XR8 R7 R8 VSS rsil w=0.5u l=93u b=0 $ segment of the core resistor
XR9 R8 R9 VSS rsil w=0.5u l=93u b=0 $ segment of the core resistor
XR10 R9 VSS VSS rsil w=0.5u l=93u b=0 $ segment of the core resistor

* sink reference
XP5 VR VP VDD VDD sg13_lv_pmos w=16u l=4u ng=2 $ copy of XP3, 4.8 uA
XNRC VR VC NRS VSS sg13_lv_nmos w=2u l=0.5u $ same density as the sink cascodes, so NRS tracks the sink drains
XNR NRS VR VSS VSS sg13_lv_nmos w=1u l=2u $ gm/ID 7.7, strong inversion for sink matching

* cascode bias
XP6 VC VP VDD VDD sg13_lv_pmos w=8u l=4u $ half of XP3, 2.4 uA
XNC VC VC VSS VSS sg13_lv_nmos w=0.3u l=4u $ deep strong inversion, puts VC 0.25 V above the cascode Vgs

* sinks
XS1 S1 VR VSS VSS sg13_lv_nmos w=2u l=2u $ twice XNR, 10 uA, Vdsat 0.23 V
XC1 IRX VC S1 VSS sg13_lv_nmos w=4u l=0.5u $ gm/ID 16, cascode
XS2 S2 VR VSS VSS sg13_lv_nmos w=2u l=2u $ as XS1
XC2 IPG VC S2 VSS sg13_lv_nmos w=4u l=0.5u $ as XC1
XS3 S3 VR VSS VSS sg13_lv_nmos w=2u l=2u $ as XS1
XC3 IOB VC S3 VSS sg13_lv_nmos w=4u l=0.5u $ as XC1
XS4 S4 VR VSS VSS sg13_lv_nmos w=2u l=2u $ as XS1
XC4 IDAC VC S4 VSS sg13_lv_nmos w=4u l=0.5u $ as XC1
XS5 S5 VR VSS VSS sg13_lv_nmos w=2u l=2u $ as XS1
XC5 IAMP VC S5 VSS sg13_lv_nmos w=4u l=0.5u $ as XC1
XS6 S6 VR VSS VSS sg13_lv_nmos w=2u l=2u $ as XS1
XC6 ICMP VC S6 VSS sg13_lv_nmos w=4u l=0.5u $ as XC1
XS7 S7 VR VSS VSS sg13_lv_nmos w=2u l=2u $ as XS1
XC7 IPF VC S7 VSS sg13_lv_nmos w=4u l=0.5u $ as XC1

* start-up
* The sense device is a quarter of XN1 and outruns the 0.3 uA pull-up once the core runs,
* which turns the injector off. The pull-up current is the only lasting cost.
XPU1 PU VSS VDD VDD sg13_lv_pmos w=0.15u l=20u $ long weak pull-up, 0.3 uA
XPU2 SU ENB PU VDD sg13_lv_pmos w=0.15u l=0.13u $ opens the pull-up when disabled
XNSENSE SU VN VSS VSS sg13_lv_nmos w=10u l=1u $ quarter of XN1, about 1.2 uA when running
XNSOFF SU ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ holds the injector off when disabled
XNSTART VP SU VNC VSS sg13_lv_nmos w=1u l=0.5u $ injector from the PMOS diode into the NMOS stack

* disable
XPOFF VP ENI VDD VDD sg13_lv_pmos w=1u l=0.13u $ switch, turns the PMOS mirror off
XNOFF1 VN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch
XNOFF4 VNC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch
XNOFF2 VR ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch, turns the sinks off
XNOFF3 VC ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ switch
.ends bias_gen
