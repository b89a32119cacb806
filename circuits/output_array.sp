* Output stage unit array
.subckt output_array_unit D G NB VCAS PGND
* Junction areas and perimeters are left at 0, so the kit computes them from w and ng.
* cascode, source and switch
XMC D VCAS X PGND sg13_hv_nmos w=120u l=0.45u ng=12 $ gm/ID 9, 5 uA/um, VDS 0.24 V at 0.6 V out, slow
XMW X G S PGND sg13_lv_nmos w=24u l=0.13u ng=8 $ about 60 mV at 0.6 mA, slow; l 0.13u has the highest Vt for leakage
XMS S NB PGND PGND sg13_lv_nmos w=48u l=0.5u ng=16 $ gm/ID 11, Vdsat 0.17 V, 12.5 uA/um, l 0.5u for matching
.ends output_array_unit

.subckt output_array OUT MG0 MG1 MG2 MG3 PG0 PG1 PG2 PG3 ZO ZD SPH NBM NBP VCAS VCZ ZG ZS VDD PGND

* main group 3
XM30 OUT MG3 NBM VCAS PGND output_array_unit
XM31 OUT MG3 NBM VCAS PGND output_array_unit
XM32 OUT MG3 NBM VCAS PGND output_array_unit
XM33 OUT MG3 NBM VCAS PGND output_array_unit
XM34 OUT MG3 NBM VCAS PGND output_array_unit
XM35 OUT MG3 NBM VCAS PGND output_array_unit
XM36 OUT MG3 NBM VCAS PGND output_array_unit
XM37 OUT MG3 NBM VCAS PGND output_array_unit

* main group 2
XM20 OUT MG2 NBM VCAS PGND output_array_unit
XM21 OUT MG2 NBM VCAS PGND output_array_unit
XM22 OUT MG2 NBM VCAS PGND output_array_unit
XM23 OUT MG2 NBM VCAS PGND output_array_unit

* main groups 1 and 0
XM10 OUT MG1 NBM VCAS PGND output_array_unit
XM11 OUT MG1 NBM VCAS PGND output_array_unit
XM00 OUT MG0 NBM VCAS PGND output_array_unit

* pre-emphasis group 3
XP30 OUT PG3 NBP VCAS PGND output_array_unit
XP31 OUT PG3 NBP VCAS PGND output_array_unit
XP32 OUT PG3 NBP VCAS PGND output_array_unit
XP33 OUT PG3 NBP VCAS PGND output_array_unit
XP34 OUT PG3 NBP VCAS PGND output_array_unit
XP35 OUT PG3 NBP VCAS PGND output_array_unit
XP36 OUT PG3 NBP VCAS PGND output_array_unit
XP37 OUT PG3 NBP VCAS PGND output_array_unit

* pre-emphasis group 2
XP20 OUT PG2 NBP VCAS PGND output_array_unit
XP21 OUT PG2 NBP VCAS PGND output_array_unit
XP22 OUT PG2 NBP VCAS PGND output_array_unit
XP23 OUT PG2 NBP VCAS PGND output_array_unit

* pre-emphasis groups 1 and 0
XP10 OUT PG1 NBP VCAS PGND output_array_unit
XP11 OUT PG1 NBP VCAS PGND output_array_unit
XP00 OUT PG0 NBP VCAS PGND output_array_unit

* mirror references
* The main reference is one and a half units and the pre-emphasis one two units, so each diode
* holds its mirror line near 100 ohm and the line settles within a bit after the unit switches
* kick it. The main reference's series devices have their gates at VDD or SPH, as the units'
* switches have at VDD, and the pre-emphasis one takes its gate from VCAS. Every part is off
* with the references when VCAS is held at 0 V.
* At 50 Mb/s SPH turns off one unit of the main reference while out_bias cuts its current to a
* third, so the half unit left runs at the same density and the units keep 0.6 mA. A bit is six
* times longer there, and the line's time constant grows only three times.
XRMC NBM VCAS RMX PGND sg13_hv_nmos w=60u l=0.45u ng=6 $ half unit cascodes, always on, 290 uA
XRMW RMX VDD RMS PGND sg13_lv_nmos w=12u l=0.13u ng=4 $ half unit switches, gate at VDD as the units'
XRMS RMS NBM PGND PGND sg13_lv_nmos w=24u l=0.5u ng=8 $ half unit sources, gm/ID 11 as the units
XRFC NBM VCAS RFX PGND sg13_hv_nmos w=120u l=0.45u ng=12 $ one unit cascodes, full speed only, 580 uA
XRFW RFX SPH RFS PGND sg13_lv_nmos w=24u l=0.13u ng=8 $ one unit switches, SPH at VDD at full speed
XRFS RFS NBM PGND PGND sg13_lv_nmos w=48u l=0.5u ng=16 $ one unit sources, gm 10 mS with XRMS at 870 uA
XRPC NBP VCAS RPX PGND sg13_hv_nmos w=240u l=0.45u ng=24 $ 2 unit cascodes, 970 uA
XRPW RPX VCAS RPS PGND sg13_lv_nmos w=48u l=0.13u ng=16 $ 2 unit switches
XRPS RPS NBP PGND PGND sg13_lv_nmos w=96u l=0.5u ng=32 $ 2 unit sources, gm 11 mS at 970 uA

* zero cell
* The resistor unit is rsil w=2u l=56.4u b=0, 200 ohm at 27 C and rated for 1 mA.
XZCO OUT VCZ ZXO PGND sg13_hv_nmos w=160u l=0.45u ng=16 $ VDS 0.24 V at 1 mA and 0.6 V out, slow
XZSO ZXO ZO ZM PGND sg13_lv_nmos w=144u l=0.13u ng=48 $ steers to OUT, under 30 ohm at ss with wcs rsil from -20 to 85 C
XZN ZM ZG ZS PGND sg13_lv_nmos w=200u l=0.5u ng=20 $ gm/ID 13 at 1 mA keeps ZG near 0.67 V, slow
XZR ZS PGND PGND rsil w=2u l=56.4u b=0 $ 200 ohm, 0.5 mA/um of width

* zero cell dump
* Inside a falling window the zero current is steered to VDD, so the cell and its regulator keep
* their operating point. The dump cascode matches the OUT cascode, so ZM stays put at a swap.
XZSD ZXD ZD ZM PGND sg13_lv_nmos w=144u l=0.13u ng=48 $ steers to the dump, as XZSO
XZCD VDD VCZ ZXD PGND sg13_hv_nmos w=160u l=0.45u ng=16 $ as XZCO, drain at VDD

.ends output_array
