* two fingers of one device
.subckt pair A G B VSS
X0 A G B VSS sg13_hv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
X1 A G B VSS sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u w=10u l=0.45u pre_layout=0
Cw0 A B 1.5e-15
.ends pair
