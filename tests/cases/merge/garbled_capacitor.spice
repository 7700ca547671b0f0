* a capacitor without its value
.subckt pair A G B VSS
X0 A G B VSS sg13_hv_nmos w=10u l=0.45u
Cw0 A B
.ends pair
