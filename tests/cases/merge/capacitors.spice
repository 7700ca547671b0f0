* wiring capacitors and a resistor between fingers
.subckt caps A G B VSS
X0 A G B VSS sg13_hv_nmos w=10u l=0.45u
Cw0 A B 1.68143e-14
X1 A G B VSS sg13_hv_nmos w=10u l=0.45u
Cw1  G   VSS  8.5395e-16
R0 A B 12.5
.ends caps
