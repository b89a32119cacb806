* two fingers of one switch, a dummy, a resistor with its dummy and wiring
.subckt cell OUT G S PGND
X0 OUT G S PGND sg13_lv_nmos ad=0.57p pd=3.38u as=0.3p ps=1.2u w=3u l=0.13u pre_layout=0
X1 S G OUT PGND sg13_lv_nmos ad=0.2p pd=1u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X2 OUT S PGND PGND sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X3 PGND PGND PGND PGND sg13_lv_nmos ad=0.57p pd=3.38u as=2.4947n ps=0.01941 w=3u l=0.5u pre_layout=0
X4 S PGND PGND rsil l=56.4u w=2u
X5 PGND PGND PGND rsil l=56.4u w=2u
Rfloat0 body 0 1e15
Cw0 OUT PGND 2.61e-13
Cw1 G S 1.5e-15
.ends cell
