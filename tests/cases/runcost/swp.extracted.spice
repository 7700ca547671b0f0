* Made by: signoff extract signoff/rect144.toml swn swp, at commit e46a6c1 (specs/rect144.toml finger_w_max_um = 10)
* swp, extracted by Magic
.subckt swp LEG G VOUT VSS
X0 LEG G VOUT VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X1 VOUT G LEG VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X2 LEG G VOUT VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X3 VOUT G LEG VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X4 LEG G VOUT VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X5 LEG G VOUT VOUT sg13_hv_pmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X6 VOUT G LEG VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X7 VOUT G LEG VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X8 LEG G VOUT VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X9 VOUT G LEG VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X10 VOUT G LEG VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X11 LEG G VOUT VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X12 LEG G VOUT VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=0.4u pre_layout=0
X13 VOUT G LEG VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
X14 LEG G VOUT VOUT sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.4u pre_layout=0
Cw0 G LEG 6.20021e-15
Cw1 G VOUT 1.28786e-14
Cw2 G VSS 8.5395e-16
Cw3 LEG VOUT 3.36989e-14
Cw4 LEG VSS 1.42238e-15
Cw5 VOUT VSS 3.82067e-15
.ends swp
