* fingers that must stay apart: another l, another gate net
.subckt apart A G H B VSS
X0 A G B VSS sg13_hv_nmos w=10u l=0.45u
X1 A G B VSS sg13_hv_nmos w=10u l=0.9u
X2 A H B VSS sg13_hv_nmos w=10u l=0.45u
X3 B G A VSS sg13_hv_nmos w=10u l=0.45u
X4 A G B VSS sg13_hv_nmos w=10u l=0.455u
X5 A G B VSS sg13_hv_nmos w=10u l=450n
.ends apart
