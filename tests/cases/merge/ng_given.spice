* fingers that already carry ng
.subckt pair A G B VSS
X0 A G B VSS sg13_hv_nmos w=20u l=0.45u ng=2
X1 A G B VSS sg13_hv_nmos w=10u l=0.45u
.ends pair
