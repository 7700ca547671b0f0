* Made by: signoff extract signoff/rect144.toml swn swp, at commit c5f396c (specs/rect144.toml finger_w_max_um = 20)
* swn, extracted by Magic
.subckt swn RFP RFN VSS
X0 VSS RFN RFP VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X1 VSS RFP RFN VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X2 VSS RFN RFP VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X3 VSS RFP RFN VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X4 RFN RFP VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X5 RFP RFN VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X6 RFP RFN VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X7 VSS RFN RFP VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X8 VSS RFP RFN VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X9 VSS RFN RFP VSS sg13_hv_nmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X10 RFN RFP VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X11 RFP RFN VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X12 RFN RFP VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X13 RFN RFP VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X14 VSS RFN RFP VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X15 VSS RFP RFN VSS sg13_hv_nmos ad=6.8p pd=40.68u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X16 RFN RFP VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.45u pre_layout=0
X17 RFP RFN VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
X18 RFP RFN VSS VSS sg13_hv_nmos ad=3.8p pd=20.38u as=6.8p ps=40.68u w=20u l=0.45u pre_layout=0
X19 VSS RFP RFN VSS sg13_hv_nmos ad=3.8p pd=20.38u as=3.8p ps=20.38u w=20u l=0.45u pre_layout=0
Cw0 RFN RFP 1.38745e-14
Cw1 RFN VSS 5.76324e-14
Cw2 RFP VSS 6.03639e-14
.ends swn
