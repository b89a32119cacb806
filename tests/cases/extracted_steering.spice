* two fingers of each steering switch and cascode from each centre row, as Magic writes them
.subckt zero ZM ZO ZD ZXO ZXD VCZ OUT VDD PGND
X0 ZM ZO ZXO PGND sg13_lv_nmos ad=0.57p pd=3.38u as=0.3p ps=1.2u w=3u l=0.13u pre_layout=0
X1 ZXO ZO ZM PGND sg13_lv_nmos ad=0.3p pd=1.2u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X2 ZM ZD ZXD PGND sg13_lv_nmos ad=0.57p pd=3.38u as=0.3p ps=1.2u w=3u l=0.13u pre_layout=0
X3 ZXD ZD ZM PGND sg13_lv_nmos ad=0.3p pd=1.2u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X4 OUT VCZ ZXO PGND sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X5 ZXO VCZ OUT PGND sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X6 VDD VCZ ZXD PGND sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X7 ZXD VCZ VDD PGND sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
Cw0 ZO ZM 1.2e-15
.ends zero
