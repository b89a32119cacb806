* Trim comparator
.subckt comparator EN PD IB INP IREF CMP VDD VSS PGND
* Junction areas and perimeters are left at zero, so the kit computes them from w and ng.

* input inverters
XPEN1 ENB EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNEN1 ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPEN2 ENI ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNEN2 ENI ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static
XPPD1 PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNPD1 PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static

* power-up decode
XPON1 ONB ENI VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND of EN and not PD
XPON2 ONB PDB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND of EN and not PD
XNON1 ONB ENI NON VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND of EN and not PD
XNON2 NON PDB VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND of EN and not PD
XPON3 ON ONB VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ minimum logic, static
XNON3 ON ONB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum logic, static

* supply switch
* The analog rail is switched, because bias_gen keeps sinking from IB after the trim. With the
* rail grounded the sink finds no path and the block draws leakage only.
XPHEAD VDDA ONB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2 $ header, 6 mV drop at 70 uA
XNHOFF VDDA ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ grounds the switched rail when off

* bias
XPD IB IB VDDA VDDA sg13_lv_pmos w=18u l=1u ng=2 $ gm/ID 14, 10 uA at Vsg 0.45 V
XNIBOFF IB ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ holds IB low when off
XPTAIL TAIL IB VDDA VDDA sg13_lv_pmos w=72u l=1u ng=8 $ four times XPD, 40 uA

* input pair and mirror
XPIN1 XD INP TAIL VDDA sg13_lv_pmos w=80u l=3u ng=8 $ gm/ID 12 at 20 uA, 240 um2 for 0.20 mV sigma
XPIN2 XO IREF TAIL VDDA sg13_lv_pmos w=80u l=3u ng=8 $ as XPIN1
XNL1 XD XD VSS VSS sg13_lv_nmos w=10u l=14u ng=2 $ gm/ID 5, 280 um2, low gm keeps its offset share at 0.19 mV
XNL2 XO XD VSS VSS sg13_lv_nmos w=10u l=14u ng=2 $ as XNL1
XNXOFF XO ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ defines XO when off

* tail bias for the later stages
XPNB NB IB VDDA VDDA sg13_lv_pmos w=9u l=1u $ half of XPD, 5 uA
XNNB NB NB VSS VSS sg13_lv_nmos w=1u l=2u $ gm/ID 10, tail reference for stages two and three

* second stage
XN2T S2 NB VSS VSS sg13_lv_nmos w=2u l=2u $ twice XNNB, 10 uA
XN21 D21 XO S2 VSS sg13_lv_nmos w=10u l=1u ng=2 $ gm/ID 22, weak inversion for headroom above the loads
XN22 O2 XD S2 VSS sg13_lv_nmos w=10u l=1u ng=2 $ as XN21
XP21 D21 D21 VDDA VDDA sg13_lv_pmos w=4u l=1u $ gm/ID 12, 5 uA
XP22 O2 D21 VDDA VDDA sg13_lv_pmos w=4u l=1u $ as XP21

* third stage
* XP3 copies the diode XP21 and XN3 copies the tail reference, so at balance O3 sits where both
* carry 5 uA. The inverter threshold after it no longer sets the offset.
XP3 O3 O2 VDDA VDDA sg13_lv_pmos w=4u l=1u $ copy of XP21, so its balance point tracks O2
XN3 O3 NB VSS VSS sg13_lv_nmos w=1u l=2u $ copy of XNNB, 5 uA
XNO3OFF O3 ONB VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ defines O3 when off

* output gating
XPO3 O3B O3 VDD VDD sg13_lv_pmos w=0.6u l=0.5u $ long channel limits the crossover current
XNO3 O3B O3 VSS VSS sg13_lv_nmos w=0.3u l=0.5u $ long channel limits the crossover current
XPO4A O4 O3B VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND with ON, holds CMP low when off
XPO4B O4 ON VDD VDD sg13_lv_pmos w=0.6u l=0.13u $ NAND with ON
XNO4A O4 O3B NO4 VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND with ON
XNO4B NO4 ON VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ NAND with ON
XPOUT CMP O4 VDD VDD sg13_lv_pmos w=1.2u l=0.13u $ output inverter, full swing
XNOUT CMP O4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ output inverter, full swing

* reference resistor, 100 units to PGND
XRREF0 IREF R1 PGND rsil w=2u l=56.4u b=0 $ 200 ohm unit of the zero cell
XRREF1 R1 R2 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF2 R2 R3 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF3 R3 R4 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF4 R4 R5 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF5 R5 R6 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF6 R6 R7 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF7 R7 R8 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF8 R8 R9 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF9 R9 R10 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF10 R10 R11 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF11 R11 R12 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF12 R12 R13 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF13 R13 R14 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF14 R14 R15 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF15 R15 R16 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF16 R16 R17 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF17 R17 R18 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF18 R18 R19 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF19 R19 R20 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF20 R20 R21 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF21 R21 R22 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF22 R22 R23 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF23 R23 R24 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF24 R24 R25 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF25 R25 R26 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF26 R26 R27 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF27 R27 R28 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF28 R28 R29 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF29 R29 R30 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF30 R30 R31 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF31 R31 R32 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF32 R32 R33 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF33 R33 R34 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF34 R34 R35 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF35 R35 R36 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF36 R36 R37 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF37 R37 R38 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF38 R38 R39 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF39 R39 R40 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF40 R40 R41 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF41 R41 R42 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF42 R42 R43 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF43 R43 R44 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF44 R44 R45 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF45 R45 R46 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF46 R46 R47 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF47 R47 R48 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF48 R48 R49 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF49 R49 R50 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF50 R50 R51 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF51 R51 R52 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF52 R52 R53 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF53 R53 R54 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF54 R54 R55 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF55 R55 R56 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF56 R56 R57 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF57 R57 R58 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF58 R58 R59 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF59 R59 R60 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF60 R60 R61 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF61 R61 R62 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF62 R62 R63 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF63 R63 R64 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF64 R64 R65 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF65 R65 R66 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF66 R66 R67 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF67 R67 R68 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF68 R68 R69 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF69 R69 R70 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF70 R70 R71 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF71 R71 R72 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF72 R72 R73 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF73 R73 R74 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF74 R74 R75 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF75 R75 R76 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF76 R76 R77 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF77 R77 R78 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF78 R78 R79 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF79 R79 R80 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF80 R80 R81 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF81 R81 R82 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF82 R82 R83 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF83 R83 R84 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF84 R84 R85 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF85 R85 R86 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF86 R86 R87 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF87 R87 R88 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF88 R88 R89 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF89 R89 R90 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF90 R90 R91 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF91 R91 R92 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF92 R92 R93 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF93 R93 R94 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF94 R94 R95 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF95 R95 R96 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF96 R96 R97 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF97 R97 R98 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF98 R98 R99 PGND rsil w=2u l=56.4u b=0 $ unit of the reference
XRREF99 R99 PGND PGND rsil w=2u l=56.4u b=0 $ unit of the reference
.ends comparator
