* Trim current DAC
.subckt trim_dac EN IB T0 T1 T2 T3 T4 HALF VT IT VDD VSS PGND
* Junction areas and perimeters are left at zero, so the kit computes them from w and ng.

* input inverters
XPEN1 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNEN1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPEN2 ENI ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNEN2 ENI ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT01 T0B T0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT01 T0B T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT02 T0I T0B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT02 T0I T0B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT11 T1B T1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT11 T1B T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT12 T1I T1B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT12 T1I T1B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT21 T2B T2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT21 T2B T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT22 T2I T2B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT22 T2I T2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT31 T3B T3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT31 T3B T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT32 T3I T3B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT32 T3I T3B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT41 T4B T4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT41 T4B T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPT42 T4I T4B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNT42 T4I T4B VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPHALF1 HALFB HALF VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNHALF1 HALFB HALF VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPHALF2 HALFI HALFB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNHALF2 HALFI HALFB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static

* bias diode and enable
* The diode has 114 units against a nominal 113 to offset the channel-length modulation of the
* cells, which sit near 0.7 V against the diode's 0.4 V.
XPD IB IB VDD VDD sg13_lv_pmos w=114u l=4u ng=114 $ 114 fingers of the unit, 10 uA at Vsg 0.40 V, gm/ID 14
XPOFF IB ENI VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ pulls the mirror line to VDD when disabled

* base cell, threshold output
* Each cell of this side has a cascode with its gate at VSS. Without it the drain swing of a
* switched cell couples into the mirror line, and VT creeps for more than 100 ns.
XPB DBS IB VDD VDD sg13_lv_pmos w=85u l=4u ng=85 $ 85 units, the 0.75 base of the factor
XPBCAS DB VSS DBS VDD sg13_lv_pmos w=42u l=0.5u $ gate at VSS, holds the source device drain near 0.5 V
XNB DB ENI VT VSS sg13_lv_nmos w=2u l=0.13u $ enable switch, matches the bit switches

* binary cells, threshold output
XPT0 DT0S IB VDD VDD sg13_lv_pmos w=2u l=4u ng=2 $ 2 units of w 1u l 4u, 1.5% sigma a unit
XPT0CAS DT0 VSS DT0S VDD sg13_lv_pmos w=1u l=0.5u $ gate at VSS, holds the source device drain near 0.5 V
XNT0ON DT0 T0I VT VSS sg13_lv_nmos w=1u l=0.13u $ steering switch, full gate drive at VT
XNT0DUMP DT0 T0B VSS VSS sg13_lv_nmos w=1u l=0.13u $ steering switch to VSS
XPT1 DT1S IB VDD VDD sg13_lv_pmos w=4u l=4u ng=4 $ 4 units of w 1u l 4u, 1.5% sigma a unit
XPT1CAS DT1 VSS DT1S VDD sg13_lv_pmos w=2u l=0.5u $ gate at VSS, holds the source device drain near 0.5 V
XNT1ON DT1 T1I VT VSS sg13_lv_nmos w=1u l=0.13u $ steering switch, full gate drive at VT
XNT1DUMP DT1 T1B VSS VSS sg13_lv_nmos w=1u l=0.13u $ steering switch to VSS
XPT2 DT2S IB VDD VDD sg13_lv_pmos w=8u l=4u ng=8 $ 8 units of w 1u l 4u, 1.5% sigma a unit
XPT2CAS DT2 VSS DT2S VDD sg13_lv_pmos w=4u l=0.5u $ gate at VSS, holds the source device drain near 0.5 V
XNT2ON DT2 T2I VT VSS sg13_lv_nmos w=1u l=0.13u $ steering switch, full gate drive at VT
XNT2DUMP DT2 T2B VSS VSS sg13_lv_nmos w=1u l=0.13u $ steering switch to VSS
XPT3 DT3S IB VDD VDD sg13_lv_pmos w=16u l=4u ng=16 $ 16 units of w 1u l 4u, 1.5% sigma a unit
XPT3CAS DT3 VSS DT3S VDD sg13_lv_pmos w=8u l=0.5u $ gate at VSS, holds the source device drain near 0.5 V
XNT3ON DT3 T3I VT VSS sg13_lv_nmos w=1u l=0.13u $ steering switch, full gate drive at VT
XNT3DUMP DT3 T3B VSS VSS sg13_lv_nmos w=1u l=0.13u $ steering switch to VSS
XPT4 DT4S IB VDD VDD sg13_lv_pmos w=32u l=4u ng=32 $ 32 units of w 1u l 4u, 1.5% sigma a unit
XPT4CAS DT4 VSS DT4S VDD sg13_lv_pmos w=16u l=0.5u $ gate at VSS, holds the source device drain near 0.5 V
XNT4ON DT4 T4I VT VSS sg13_lv_nmos w=1u l=0.13u $ steering switch, full gate drive at VT
XNT4DUMP DT4 T4B VSS VSS sg13_lv_nmos w=1u l=0.13u $ steering switch to VSS
XPH DHS IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 $ one unit, the half step
XPHCAS DH VSS DHS VDD sg13_lv_pmos w=1u l=0.5u $ gate at VSS, holds the source device drain near 0.5 V
XNHON DH HALFI VT VSS sg13_lv_nmos w=1u l=0.13u $ steering switch, full gate drive at VT
XNHDUMP DH HALFB VSS VSS sg13_lv_nmos w=1u l=0.13u $ steering switch to VSS

* base cell, current copy
XPBC DBC IB VDD VDD sg13_lv_pmos w=85u l=4u ng=85 $ 85 units, the 0.75 base of the factor
XPBCON DBC ENB IT VDD sg13_lv_pmos w=2u l=0.13u $ enable switch, PMOS because IT sits near 0.5 V

* binary cells, current copy
XPT0C DT0C IB VDD VDD sg13_lv_pmos w=2u l=4u ng=2 $ 2 units of w 1u l 4u, 1.5% sigma a unit
XPT0CON DT0C T0B IT VDD sg13_lv_pmos w=2u l=0.13u $ steering switch, PMOS because IT sits near 0.5 V
XPT0CDUMP DT0C T0I DUMP VDD sg13_lv_pmos w=2u l=0.13u $ steering switch to the dump diode
XPT1C DT1C IB VDD VDD sg13_lv_pmos w=4u l=4u ng=4 $ 4 units of w 1u l 4u, 1.5% sigma a unit
XPT1CON DT1C T1B IT VDD sg13_lv_pmos w=2u l=0.13u $ steering switch, PMOS because IT sits near 0.5 V
XPT1CDUMP DT1C T1I DUMP VDD sg13_lv_pmos w=2u l=0.13u $ steering switch to the dump diode
XPT2C DT2C IB VDD VDD sg13_lv_pmos w=8u l=4u ng=8 $ 8 units of w 1u l 4u, 1.5% sigma a unit
XPT2CON DT2C T2B IT VDD sg13_lv_pmos w=2u l=0.13u $ steering switch, PMOS because IT sits near 0.5 V
XPT2CDUMP DT2C T2I DUMP VDD sg13_lv_pmos w=2u l=0.13u $ steering switch to the dump diode
XPT3C DT3C IB VDD VDD sg13_lv_pmos w=16u l=4u ng=16 $ 16 units of w 1u l 4u, 1.5% sigma a unit
XPT3CON DT3C T3B IT VDD sg13_lv_pmos w=2u l=0.13u $ steering switch, PMOS because IT sits near 0.5 V
XPT3CDUMP DT3C T3I DUMP VDD sg13_lv_pmos w=2u l=0.13u $ steering switch to the dump diode
XPT4C DT4C IB VDD VDD sg13_lv_pmos w=32u l=4u ng=32 $ 32 units of w 1u l 4u, 1.5% sigma a unit
XPT4CON DT4C T4B IT VDD sg13_lv_pmos w=2u l=0.13u $ steering switch, PMOS because IT sits near 0.5 V
XPT4CDUMP DT4C T4I DUMP VDD sg13_lv_pmos w=2u l=0.13u $ steering switch to the dump diode
XPHC DHC IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1 $ one unit, the half step
XPHCON DHC HALFB IT VDD sg13_lv_pmos w=2u l=0.13u $ steering switch, PMOS because IT sits near 0.5 V
XPHCDUMP DHC HALFI DUMP VDD sg13_lv_pmos w=2u l=0.13u $ steering switch to the dump diode

* dump diode, current copy
XNDUMP DUMP DUMP VSS VSS sg13_lv_nmos w=1u l=1u $ like the IT load diode, keeps the copy cells near their IT bias

* threshold resistor, 100 units to PGND
* The unit is the zero cell's rsil w 2u l 56.4u, 200 ohm at 27 C.
XRT0 VT R1 PGND rsil w=2u l=56.4u b=0 $ 200 ohm unit of the zero cell
XRT1 R1 R2 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT2 R2 R3 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT3 R3 R4 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT4 R4 R5 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT5 R5 R6 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT6 R6 R7 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT7 R7 R8 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT8 R8 R9 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT9 R9 R10 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT10 R10 R11 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT11 R11 R12 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT12 R12 R13 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT13 R13 R14 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT14 R14 R15 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT15 R15 R16 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT16 R16 R17 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT17 R17 R18 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT18 R18 R19 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT19 R19 R20 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT20 R20 R21 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT21 R21 R22 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT22 R22 R23 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT23 R23 R24 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT24 R24 R25 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT25 R25 R26 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT26 R26 R27 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT27 R27 R28 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT28 R28 R29 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT29 R29 R30 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT30 R30 R31 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT31 R31 R32 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT32 R32 R33 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT33 R33 R34 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT34 R34 R35 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT35 R35 R36 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT36 R36 R37 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT37 R37 R38 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT38 R38 R39 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT39 R39 R40 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT40 R40 R41 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT41 R41 R42 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT42 R42 R43 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT43 R43 R44 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT44 R44 R45 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT45 R45 R46 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT46 R46 R47 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT47 R47 R48 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT48 R48 R49 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT49 R49 R50 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT50 R50 R51 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT51 R51 R52 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT52 R52 R53 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT53 R53 R54 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT54 R54 R55 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT55 R55 R56 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT56 R56 R57 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT57 R57 R58 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT58 R58 R59 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT59 R59 R60 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT60 R60 R61 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT61 R61 R62 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT62 R62 R63 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT63 R63 R64 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT64 R64 R65 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT65 R65 R66 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT66 R66 R67 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT67 R67 R68 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT68 R68 R69 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT69 R69 R70 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT70 R70 R71 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT71 R71 R72 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT72 R72 R73 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT73 R73 R74 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT74 R74 R75 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT75 R75 R76 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT76 R76 R77 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT77 R77 R78 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT78 R78 R79 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT79 R79 R80 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT80 R80 R81 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT81 R81 R82 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT82 R82 R83 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT83 R83 R84 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT84 R84 R85 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT85 R85 R86 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT86 R86 R87 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT87 R87 R88 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT88 R88 R89 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT89 R89 R90 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT90 R90 R91 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT91 R91 R92 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT92 R92 R93 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT93 R93 R94 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT94 R94 R95 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT95 R95 R96 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT96 R96 R97 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT97 R97 R98 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT98 R98 R99 PGND rsil w=2u l=56.4u b=0 $ unit of RT
XRT99 R99 PGND PGND rsil w=2u l=56.4u b=0 $ unit of RT
.ends trim_dac
