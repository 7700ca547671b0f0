sink drain capacitance
.lib cornerMOShv.lib mos_tt
Vg g 0 0.875
Vd d 0 dc 0.5 ac 1
X1 d g 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
.control
set num_threads=1
ac lin 1 1e6 1e6
let c = -imag(i(vd))/(2*pi*1e6)*1e15/4
echo "c_fF_per_um $&c"
.endc
.end
