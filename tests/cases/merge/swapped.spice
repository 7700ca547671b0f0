* the second finger has drain and source the other way round
.subckt pair A G B VSS
X0 A G B VSS sg13_hv_pmos ad=1p pd=2u as=3p ps=4u w=10u l=0.4u
X1 B G A VSS sg13_hv_pmos ad=5p pd=6u as=7p ps=8u w=10u l=0.4u
.ends pair
