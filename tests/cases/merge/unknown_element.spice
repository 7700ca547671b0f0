* an element letter the merge does not read
.subckt pair A G B VSS
X0 A G B VSS sg13_hv_nmos w=10u l=0.45u
Q0 A G B npn13G2
.ends pair
