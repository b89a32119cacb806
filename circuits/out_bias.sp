* Output stage bias
.subckt out_bias EN SPEED IB IT ZS VCAS VCZ NBM NBP SPH VDD VDDH VSS PGND
* Junction areas and perimeters are left at 0, so the kit computes them from w and ng.

* buffer control inputs
XIE1P ENB0 EN VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XIE1N ENB0 EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XIE2P ENP ENB0 VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XIE2N ENP ENB0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XISP SPB SPEED VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XISN SPB SPEED VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XIS2P SPI SPB VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter
XIS2N SPI SPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
XISHP SPH SPB VDD VDD sg13_lv_pmos w=1u l=0.13u $ minimum inverter, main reference switch
XISHN SPH SPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter, main reference switch

* hold IB and detect its current
XPB IB IB VDD VDD sg13_lv_pmos w=10u l=1u ng=5 $ 10 uA, gm/ID 10, l 1u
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
XNV VBC VBC VSS VSS sg13_lv_nmos w=0.5u l=4u $ 2 uA puts NT near 0.23 V at tt, XNT at the edge of saturation

* take IT
* The IT diode and every copy run at the same drain voltage under a cascode, because these
* lv devices lose about 20 percent per 0.4 V of drain voltage even at l=1u. The diode runs at
* 5 uA/um so that IT stays 0.16 V above NT at the fast corner. At 1.7 uA/um it kept only 66 mV
* there, XNTC fell into triode and the 50 uA copy came out 1.5% high.
XNTC IT VBC NT VSS sg13_lv_nmos w=12u l=0.5u $ gm/ID 20 cascode, 0.8 uA/um
XNT NT IT VSS VSS sg13_lv_nmos w=2u l=1u ng=2 $ 5 uA/um, l 1u, gm/ID 10
XNTO IT ENBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown, off state only

* source the mirror references
* The references take 880 uA and 970 uA, so the copies are cascoded: each output then runs at the
* drain voltage of its diode, and the kicks of the mirror lines stay off the PMOS gate line PD.
XNR NR IT VSS VSS sg13_lv_nmos w=10u l=1u ng=10 $ 50 uA copy of IT, five times XNT's fingers
XNRC PD VBC NR VSS sg13_lv_nmos w=60u l=0.5u ng=5 $ five of XNTC's 12u fingers, so that NR follows NT
XPD PDX PD VDD VDD sg13_lv_pmos w=20u l=0.5u ng=5 $ 50 uA, gm/ID 10, 2.5 uA/um
XPDC PD VPC PDX VDD sg13_lv_pmos w=20u l=0.13u ng=5 $ cascode, gm/ID 17
XPDO PD ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ pullup, off state only
XPM PMX PD VDD VDD sg13_lv_pmos w=116u l=0.5u ng=29 $ 290 uA, 29 fingers of the diode's 4u, trimmed for 600 uA units at 50 Mb/s
XPMC NBM VPC PMX VDD sg13_lv_pmos w=116u l=0.13u ng=29 $ cascode at the diode density
XPMF PFX PD VDD VDD sg13_lv_pmos w=232u l=0.5u ng=58 $ 580 uA more at full speed, twice XPM, so both speeds keep one ratio
XPMFC NBM VPM PFX VDD sg13_lv_pmos w=232u l=0.13u ng=58 $ cascode at the diode density
XPP PPX PD VDD VDD sg13_lv_pmos w=388u l=0.5u ng=97 $ 970 uA, 97 fingers of the diode's 4u, trimmed for 500 uA units
XPPC NBP VPP PPX VDD sg13_lv_pmos w=388u l=0.13u ng=97 $ cascode at the diode density
XNMO NBM ENBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown, off state only
XNPO1 NBP ENBI VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown, off state only
XNPO2 NBP SPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown, off state only

* bias the PMOS cascodes about 0.85 V below VDD
* At low speed the pre-emphasis cascode gate and that of the main copy's full-speed part go to
* VDD, which turns the pre-emphasis reference and two thirds of the main one off.
XPCB VPC VPC VDD VDD sg13_lv_pmos w=1u l=2u $ 5 uA, gm/ID 4, Vsg 0.85 V
XNCB VPC IT VSS VSS sg13_lv_nmos w=1u l=1u $ 5 uA copy of IT, at the diode density
XPPS VPP SPI VPC VSS sg13_lv_nmos w=1u l=0.13u $ pass, VPC is below 0.5 V
XPPO VPP SPI VDD VDD sg13_lv_pmos w=1u l=0.13u $ pullup at low speed
XPMS VPM SPI VPC VSS sg13_lv_nmos w=1u l=0.13u $ pass, VPC is below 0.5 V
XPMO VPM SPI VDD VDD sg13_lv_pmos w=1u l=0.13u $ pullup at low speed

* decouple the PMOS gate lines to VDD
XDPD PD VDD cap_cmim w=58u l=58u $ 5 pF, holds PD through VDD bounce
XDPC VPC VDD cap_cmim w=36u l=36u $ 2 pF
XDPP VPP VDD cap_cmim w=26u l=26u $ 1 pF
XDPM VPM VDD cap_cmim w=26u l=26u $ 1 pF, as VPP

* source the cascode chains from VDDH
XNH NH IT VSS VSS sg13_lv_nmos w=1u l=1u $ 5 uA copy of IT, at the diode density
XNHK HC VBC NH VSS sg13_lv_nmos w=6u l=0.5u $ cascode, drain sees VDDH - 1 V
XNHC HD VDD HC VSS sg13_hv_nmos w=2u l=0.45u $ shields the lv copy from VDDH
XPH HD HD VDDH VDDH sg13_hv_pmos w=2.5u l=1u $ 5 uA, gm/ID 6, Vsd headroom is large
XPHG GP HD VDDH VDDH sg13_hv_pmos w=5u l=1u $ 10 uA into the VCAS replica
XPHS KP HD VDDH VDDH sg13_hv_pmos w=5u l=1u $ 10 uA into the follower sink diode
XPHZ ZP HD VDDH VDDH sg13_hv_pmos w=5u l=1u $ 10 uA into VCZ
XPHF VFS HD VDDH VDDH sg13_hv_pmos w=2.5u l=1u $ 5 uA into the follower shield gate

* split VDDH across two devices with EN low
* With EN low VGN, VSK and VCZ are pulled to 0 V, so each copy feeds its node through an hv
* cascode with its gate at VDD. The cascode holds the copy drain near VDD plus a threshold while
* disabled and while VGN charges at enable. VGN sits above VDD plus a threshold in use, where its
* cascode runs in triode and still passes the whole 10 uA.
XPGC VGN VDD GP VDDH sg13_hv_pmos w=5u l=0.45u $ cascode at VDD, triode in use
XPKC VSK VDD KP VDDH sg13_hv_pmos w=5u l=0.45u $ cascode at VDD, gm/ID 8, 2 uA/um
XPZC VCZ VDD ZP VDDH sg13_hv_pmos w=5u l=0.45u $ cascode at VDD, gm/ID 8, 2 uA/um

* set VCAS 0.25 V above the unit cascode's Vgs
* The resistor is set about 45 mV high because the one-finger replicas run at a lower Vgs than
* the wide cascodes they copy. XGN copies the follower, so VGN sits one follower Vgs above the
* replica level VR. XCR drops 26 mV more than that, because the follower runs with only about
* 0.8 V on its drain under its shield and needs more gate drive.
* VCAS sits 50 mV lower than the unit sources alone would need, so that the main reference's
* cascodes, whose drains sit at NBM near 0.42 V at the fast corner, stay close to saturation and
* copy the units' source voltage. At 50 Mb/s the follower runs at a quarter of its current and
* its Vgs falls by 75 to 100 mV, so XCRS shorts XCRL there and VCAS stays within 20 mV of its
* full-speed level.
XGN VGN VGN VR PGND sg13_hv_nmos w=2u l=0.45u $ follower replica, 5 uA/um
XCD VR VR CX PGND sg13_hv_nmos w=2u l=0.45u $ unit cascode density, 5 uA/um
XCR CX CL PGND rppd w=0.5u l=55u b=0 $ about 29 kohm, with XCRL 0.38 V at 10 uA
XCRL CL PGND PGND rppd w=0.5u l=16u b=0 $ about 8.5 kohm, 85 mV at 10 uA, shorted at 50 Mb/s
XCRS CL SPB PGND PGND sg13_lv_nmos w=4u l=0.13u $ about 0.19 kohm at the slow corner, 2% of XCRL
XDGN VGN PGND cap_cmim w=26u l=26u $ 1 pF, holds the follower gate through a kick
XGNO VGN ENBI VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulldown, hv because VGN comes from VDDH
XCO VR ENBI VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulldown, hv because VR comes from VDDH

* drive VCAS from a follower
* The unit cascodes draw about 0.9 pC from VCAS at a rising edge and return it at the falling
* one. The follower sources that charge at once, the sink takes it back within a bit, and the
* decoupling holds VCAS within about 40 mV meanwhile. The sink drops to a quarter at low speed.
XBF FD VGN VCAS PGND sg13_hv_nmos w=2u l=0.45u m=40 $ 40 replicas, 400 uA, 1/gm about 250 ohm

* shield the follower drain
* With EN low the follower's gate and source are at 0 V, so its drain gets a cascode from VDDH.
* The cascode gate VFS sits two PMOS diodes above VDD, about 2.8 V in use or at VDDH where that
* is lower, and settles near 1.9 V on leakage with EN low. The diodes sit in wells at their
* sources, so that no body effect lifts VFS. The cascode sits in an isolated p-well at its
* source, so that its gate never sees more than a Vgs to the bulk.
XBFC VDDH VFS FD FD sg13_hv_nmos w=2u l=0.45u m=40 $ as the follower, gm/ID 10, own p-well
XFD1 FS1 FS1 VFS VFS sg13_hv_pmos w=10u l=1u $ clamp diode, gm/ID 10 at 5 uA, own well
XFD2 VDD VDD FS1 FS1 sg13_hv_pmos w=10u l=1u $ clamp diode, gm/ID 10 at 5 uA, own well
XDFS VFS PGND cap_cmim w=36u l=36u $ 2 pF, holds the shield gate through a kick
XDFD FD PGND cap_cmim w=36u l=36u $ 2 pF, carries the follower's charge at an edge

* sink the follower current
XSD VSK VSK PGND PGND sg13_hv_nmos w=2u l=1u $ 10 uA sink diode, gm/ID 7
XSK VCAS VSK PGND PGND sg13_hv_nmos w=2u l=1u m=10 $ 100 uA, always on
XSKH VCAS VSH PGND PGND sg13_hv_nmos w=2u l=1u m=30 $ 300 uA more at full speed
XSKP VSH SPB VSK VDD sg13_lv_pmos w=1u l=0.13u $ pass, PMOS because VSK sits near 0.9 V
XSKL VSH SPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ pulldown at low speed
XSKO VSK ENBI VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulldown, off state only
XCAO VCAS ENBI VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulldown, hv because VCAS comes from VDDH
XDC1 VCAS PGND cap_cmim w=70u l=70u $ 7.4 pF
XDC2 VCAS PGND cap_cmim w=70u l=70u $ 7.4 pF
XDC3 VCAS PGND cap_cmim w=70u l=70u $ 7.4 pF

* set VCZ 0.15 V above ZS
* The chain current leaves ZS again through XZK, so the zero cell's resistor sees only the mismatch.
XZD VCZ VCZ ZX VSS sg13_hv_nmos w=1.6u l=0.45u $ zero cascode density, 6.25 uA/um
XZR ZX ZS VSS rppd w=0.5u l=38.8u b=0 $ 20 kohm, 0.2 V at 10 uA
XZK ZS IT VSS VSS sg13_lv_nmos w=2u l=1u ng=2 $ 10 uA as XNT, drain at ZS near 0.2 V
XZO VCZ ENBI VSS VSS sg13_hv_nmos w=1u l=0.45u $ pulldown, hv because VCZ comes from VDDH
XDZ VCZ ZS cap_cmim w=58u l=58u $ 5 pF, VCZ follows ZS through an output edge

.ends out_bias
