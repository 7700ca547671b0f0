starve drain capacitance
.lib cornerMOShv.lib mos_tt
Vw w 0 2.0
Vg g 0 1.0
Vd d 0 dc 1.6 ac 1
X1 d g w w sg13_hv_pmos w=10u l=2u ng=1 m=1
.control
set num_threads=1
ac lin 1 1e6 1e6
let c = -imag(i(vd))/(2*pi*1e6)*1e15/10
echo "c_fF_per_um $&c"
.endc
.end
