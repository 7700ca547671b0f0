* Made by: signoff extract signoff/rect144.toml swn swp, at commit c5f396c (specs/rect144.toml finger_w_max_um = 20)
* swp, extracted by Magic
.subckt swp LEG G VOUT VSS
X0 LEG G VOUT VOUT sg13_hv_pmos ad=3.5625p pd=19.13u as=3.5625p ps=19.13u w=18.75u l=0.4u pre_layout=0
X1 VOUT G LEG VOUT sg13_hv_pmos ad=3.5625p pd=19.13u as=3.5625p ps=19.13u w=18.75u l=0.4u pre_layout=0
X2 VOUT G LEG VOUT sg13_hv_pmos ad=6.375p pd=38.18u as=3.5625p ps=19.13u w=18.75u l=0.4u pre_layout=0
X3 LEG G VOUT VOUT sg13_hv_pmos ad=3.5625p pd=19.13u as=3.5625p ps=19.13u w=18.75u l=0.4u pre_layout=0
X4 LEG G VOUT VOUT sg13_hv_pmos ad=3.5625p pd=19.13u as=3.5625p ps=19.13u w=18.75u l=0.4u pre_layout=0
X5 VOUT G LEG VOUT sg13_hv_pmos ad=3.5625p pd=19.13u as=3.5625p ps=19.13u w=18.75u l=0.4u pre_layout=0
X6 LEG G VOUT VOUT sg13_hv_pmos ad=3.5625p pd=19.13u as=6.375p ps=38.18u w=18.75u l=0.4u pre_layout=0
X7 VOUT G LEG VOUT sg13_hv_pmos ad=3.5625p pd=19.13u as=3.5625p ps=19.13u w=18.75u l=0.4u pre_layout=0
Cw0 G LEG 4.74826e-15
Cw1 G VOUT 1.10325e-14
Cw2 G VSS 5.9551e-16
Cw3 LEG VOUT 2.94374e-14
Cw4 LEG VSS 1.41095e-15
Cw5 VOUT VSS 4.33718e-15
.ends swp
