* HIGH-SIDE SWITCH
* The swp cell in the form that powrix emits, at the size of the tt run of powrix size.
.subckt swp LEG G VOUT VSS
XMP LEG G VOUT VOUT sg13_hv_pmos w=190u l=0.4u ng=10 m=1
.ends swp
