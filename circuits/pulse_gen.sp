* Pre-emphasis window generator
.subckt pulse_gen D DLY0 DLY1 DLY2 FDLY0 FDLY1 FDLY2 SPEED FALL IB IBF DM WIN FWIN VDD VSS
* Junction areas and perimeters are left at zero, so the kit computes them from w and ng.

* input inverters
XSPN SPEEDB SPEED VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static input, minimum
XSPP SPEEDB SPEED VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static input, twice the nmos
XSIN SPEEDI SPEEDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static, minimum
XSIP SPEEDI SPEEDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static, twice the nmos
XD0N DLYB0 DLY0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static input, minimum
XD0P DLYB0 DLY0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static input, twice the nmos
XD1N DLYB1 DLY1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static input, minimum
XD1P DLYB1 DLY1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static input, twice the nmos
XD2N DLYB2 DLY2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static input, minimum
XD2P DLYB2 DLY2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static input, twice the nmos
XE0N DLYI0 DLYB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static, minimum
XE0P DLYI0 DLYB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static, twice the nmos
XE1N DLYI1 DLYB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static, minimum
XE1P DLYI1 DLYB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static, twice the nmos
XE2N DLYI2 DLYB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static, minimum
XE2P DLYI2 DLYB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static, twice the nmos
XFB0N FDLYB0 FDLY0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static input, minimum
XFB0P FDLYB0 FDLY0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static input, twice the nmos
XFB1N FDLYB1 FDLY1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static input, minimum
XFB1P FDLYB1 FDLY1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static input, twice the nmos
XFB2N FDLYB2 FDLY2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static input, minimum
XFB2P FDLYB2 FDLY2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static input, twice the nmos
XFI0N FDLYI0 FDLYB0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static, minimum
XFI0P FDLYI0 FDLYB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static, twice the nmos
XFI1N FDLYI1 FDLYB1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static, minimum
XFI1P FDLYI1 FDLYB1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static, twice the nmos
XFI2N FDLYI2 FDLYB2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static, minimum
XFI2P FDLYI2 FDLYB2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static, twice the nmos

* falling mode enable, FALL and full speed
XFEA FENB FALL FEX VSS sg13_lv_nmos w=0.3u l=0.13u ; static, two in series
XFEB FEX SPEEDI VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static, two in series
XFEP FENB FALL VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static, parallel pull-up
XFEQ FENB SPEEDI VDD VDD sg13_lv_pmos w=0.3u l=0.13u ; static, parallel pull-up
XFIN FEN FENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; static, minimum
XFIP FEN FENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; static, twice the nmos

* bias from IB, cut at low speed
* At low speed the clamp carries the 10 uA of the bias sink and the starving gates are off.
XBD IB IB VDD VDD sg13_lv_pmos w=6u l=0.5u ; 10 uA at 0.49 V source-gate, starved-stage table
XBO IB SPEEDI VDD VDD sg13_lv_pmos w=1u l=0.13u ; clamp to VDD at low speed
XBM NB IB VDD VDD sg13_lv_pmos w=6u l=0.5u ; 1:1 copy of the diode, 10 uA
XBN NB NB VSS VSS sg13_lv_nmos w=2u l=0.5u ; 10 uA diode, 0.40 V gate, starved-stage table
XBF NB SPEEDB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; holds NB at VSS when off

* delay line input, held high at low speed
XINA N1 D IA VSS sg13_lv_nmos w=0.6u l=0.13u ; two in series, data on top
XINB IA SPEEDI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; two in series
XINP N1 D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XINQ N1 SPEEDI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up

* stage 1, starved rise
XS1S T1 IB VDD VDD sg13_lv_pmos w=6u l=0.5u m=3 ; three diode copies, 30 uA
XS1P O1 N1 T1 VDD sg13_lv_pmos w=1u l=0.13u ; switch, table stage
XS1N O1 N1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; fast fall, table stage

* stage 2, starved fall
XS2P O2 O1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; fast rise, table stage
XS2N O2 O1 T2 VSS sg13_lv_nmos w=0.5u l=0.13u ; switch, table stage
XS2S T2 NB VSS VSS sg13_lv_nmos w=2u l=0.5u m=3 ; three diode copies, 30 uA

* stage 3, starved rise
XS3S T3 IB VDD VDD sg13_lv_pmos w=6u l=0.5u m=3 ; three diode copies, 30 uA
XS3P O3 O2 T3 VDD sg13_lv_pmos w=1u l=0.13u ; switch, table stage
XS3N O3 O2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; fast fall, table stage

* delay caps, two fixed units and 1, 2, 4 switched units a stage
* Units of 5.1 fF span windows of 0.82 to 2.86 ns at tt in the pulse_gen bench.
* The switch holds the bottom plate at the rail where its node rests (VSS for O1 and O3, VDD for
* O2), so a selected cap loads its node over the whole swing in both directions. An unselected
* plate then rests at that same rail, to which its switch's leakage also pulls it, and swings
* with the node away from the switch's junction. With O2's plates switched to VSS, an unselected
* plate was driven below VSS at every fall, clamped, and then drifted back over microseconds, so
* the window after a long idle was 11% longer than after a single zero.
XC1X O1 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XC1Y O1 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XC1A O1 B1A cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY0
XC1B O1 B1B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY1
XC1C O1 B1B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY1
XC1D O1 B1D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XC1E O1 B1D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XC1F O1 B1D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XC1G O1 B1D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XW1A B1A DLYI0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one unit cap
XW1B B1B DLYI1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; two unit caps
XW1D B1D DLYI2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; four unit caps
XC2X O2 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XC2Y O2 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XC2A O2 B2A cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY0
XC2B O2 B2B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY1
XC2C O2 B2B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY1
XC2D O2 B2D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XC2E O2 B2D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XC2F O2 B2D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XC2G O2 B2D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XW2A B2A DLYB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one unit cap, twice the nmos switch
XW2B B2B DLYB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; two unit caps
XW2D B2D DLYB2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; four unit caps
XC3X O3 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XC3Y O3 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XC3A O3 B3A cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY0
XC3B O3 B3B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY1
XC3C O3 B3B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY1
XC3D O3 B3D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XC3E O3 B3D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XC3F O3 B3D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XC3G O3 B3D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by DLY2
XW3A B3A DLYI0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one unit cap
XW3B B3B DLYI1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; two unit caps
XW3D B3D DLYI2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; four unit caps

* restore delayed edge
XRN DDB O3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; FO4-table unit
XRP DDB O3 VDD VDD sg13_lv_pmos w=1u l=0.13u ; FO4-table unit

* window gate
XWA WX D WY VSS sg13_lv_nmos w=1u l=0.13u ; three in series, data on top
XWB WY DDB WZ VSS sg13_lv_nmos w=1u l=0.13u ; three in series
XWC WZ SPEEDI VSS VSS sg13_lv_nmos w=1u l=0.13u ; three in series
XWP WX D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XWQ WX DDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XWR WX SPEEDI VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XWN WIN WX VSS VSS sg13_lv_nmos w=1u l=0.13u ; drives eight predriver NAND inputs
XWO WIN WX VDD VDD sg13_lv_pmos w=2u l=0.13u ; twice the nmos

* matched data gate, same stack with the other inputs held on
XMA MX D MY VSS sg13_lv_nmos w=1u l=0.13u ; matches XWA
XMB MY VDD MZ VSS sg13_lv_nmos w=1u l=0.13u ; matches XWB
XMC MZ VDD VSS VSS sg13_lv_nmos w=1u l=0.13u ; matches XWC
XMP MX D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; matches XWP
XMQ MX VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; off, matches the load of XWQ
XMR MX VDD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; off, matches the load of XWR
XMN DM MX VSS VSS sg13_lv_nmos w=1u l=0.13u ; matches XWN
XMO DM MX VDD VDD sg13_lv_pmos w=2u l=0.13u ; matches XWO

* falling line
* The line delays only the rising edges of its input, so it takes the inverted data and its
* window follows each falling edge of D. It repeats the rising line's stages at the same current
* density, so that both windows track over the corners.

* falling line bias from its own sink, cut unless enabled
* Each line has its own diodes and its own 10 uA sink, because on shared diodes each stage's kick
* reached the other line and the doubled gate load slowed the rising line with FALL low.
XFBS FIB FEN IBF VSS sg13_lv_nmos w=4u l=0.13u ng=2 ; series switch, about 60 mV at 10 uA, well inside the sink's compliance
XFBP IBF FENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; holds the sink's drain at VSS unless enabled
XFBD FIB FIB VDD VDD sg13_lv_pmos w=6u l=0.5u ; as XBD
XFBO FIB FEN VDD VDD sg13_lv_pmos w=1u l=0.13u ; as XBO, clamp to VDD unless enabled
XFBM FNB FIB VDD VDD sg13_lv_pmos w=6u l=0.5u ; as XBM
XFBN FNB FNB VSS VSS sg13_lv_nmos w=2u l=0.5u ; as XBN
XFBF FNB FENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; as XBF, holds FNB at VSS unless enabled

* data inverter
XDBN DB D VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; data inverter, FO4-table unit
XDBP DB D VDD VDD sg13_lv_pmos w=1u l=0.13u ; data inverter, FO4-table unit

* falling line input, held high unless enabled
XFNA F1 DB FA VSS sg13_lv_nmos w=0.6u l=0.13u ; as XINA
XFNB FA FEN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; as XINB
XFNP F1 DB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; as XINP
XFNQ F1 FEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; as XINQ

* falling line stages, as the rising line
XF1S FT1 FIB VDD VDD sg13_lv_pmos w=6u l=0.5u m=3 ; three diode copies, 30 uA
XF1P FO1 F1 FT1 VDD sg13_lv_pmos w=1u l=0.13u ; switch, table stage
XF1N FO1 F1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; fast fall, table stage
XF2P FO2 FO1 VDD VDD sg13_lv_pmos w=1u l=0.13u ; fast rise, table stage
XF2N FO2 FO1 FT2 VSS sg13_lv_nmos w=0.5u l=0.13u ; switch, table stage
XF2S FT2 FNB VSS VSS sg13_lv_nmos w=2u l=0.5u m=3 ; three diode copies, 30 uA
XF3S FT3 FIB VDD VDD sg13_lv_pmos w=6u l=0.5u m=3 ; three diode copies, 30 uA
XF3P FO3 FO2 FT3 VDD sg13_lv_pmos w=1u l=0.13u ; switch, table stage
XF3N FO3 FO2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; fast fall, table stage

* falling line caps, as the rising line, switched by FDLY
XK1X FO1 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XK1Y FO1 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XK1A FO1 K1A cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY0
XK1B FO1 K1B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY1
XK1C FO1 K1B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY1
XK1D FO1 K1D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XK1E FO1 K1D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XK1F FO1 K1D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XK1G FO1 K1D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XV1A K1A FDLYI0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one unit cap
XV1B K1B FDLYI1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; two unit caps
XV1D K1D FDLYI2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; four unit caps
XK2X FO2 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XK2Y FO2 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XK2A FO2 K2A cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY0
XK2B FO2 K2B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY1
XK2C FO2 K2B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY1
XK2D FO2 K2D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XK2E FO2 K2D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XK2F FO2 K2D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XK2G FO2 K2D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XV2A K2A FDLYB0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; one unit cap, twice the nmos switch
XV2B K2B FDLYB1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ; two unit caps
XV2D K2D FDLYB2 VDD VDD sg13_lv_pmos w=2.4u l=0.13u ; four unit caps
XK3X FO3 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XK3Y FO3 VSS cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, fixed
XK3A FO3 K3A cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY0
XK3B FO3 K3B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY1
XK3C FO3 K3B cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY1
XK3D FO3 K3D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XK3E FO3 K3D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XK3F FO3 K3D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XK3G FO3 K3D cap_cmim w=1.8u l=1.8u ; 5.1 fF unit, switched by FDLY2
XV3A K3A FDLYI0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ; one unit cap
XV3B K3B FDLYI1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ; two unit caps
XV3D K3D FDLYI2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ; four unit caps

* restore the falling line's delayed edge
XFRN FDDB FO3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; FO4-table unit
XFRP FDDB FO3 VDD VDD sg13_lv_pmos w=1u l=0.13u ; FO4-table unit

* falling window gate
XFWA FX DB FY VSS sg13_lv_nmos w=1u l=0.13u ; as XWA, inverted data on top
XFWB FY FDDB FZ VSS sg13_lv_nmos w=1u l=0.13u ; as XWB
XFWC FZ FEN VSS VSS sg13_lv_nmos w=1u l=0.13u ; as XWC
XFWP FX DB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XFWQ FX FDDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XFWR FX FEN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ; parallel pull-up
XFWN FWIN FX VSS VSS sg13_lv_nmos w=0.5u l=0.13u ; drives one predriver NAND input
XFWO FWIN FX VDD VDD sg13_lv_pmos w=1u l=0.13u ; twice the nmos

.ends pulse_gen
