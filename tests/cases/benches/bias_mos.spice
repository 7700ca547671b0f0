* BIAS CELL
* The bias cell in the form that powrix emits, with its start-up path XMS1 to XMS3.
.subckt bias VBN VBP VDDA VSS
XMN1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=2u ng=1 m=1
XMN2 VBP VBN NR VSS sg13_hv_nmos w=8u l=2u ng=1 m=1
XMP1 VBP VBP VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 m=1
XMP2 VBN VBP VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 m=1
XMS1 VBP NST VSS VSS sg13_hv_nmos w=0.3u l=1u ng=1 m=1
XMS2 NST VSS VDDA VDDA sg13_hv_pmos w=0.3u l=20u ng=1 m=1
XMS3 NST VBN VSS VSS sg13_hv_nmos w=2u l=1u ng=1 m=1
XR1 NR VSS VSS rppd w=0.5u l=61u b=0 m=1
.ends bias
