comparator output node capacitance
.lib cornerMOShv.lib mos_tt
Vdda vdda 0 2.0
Vcg cg 0 1.0
Vleg leg 0 1.96
Vbn vbn 0 0.875
Vco co 0 dc 0.5 ac 1
XM2 co cg leg vdda sg13_hv_pmos w=8u l=0.6u ng=16 m=1
XMS2 co vbn 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1
XMP outn co vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMN outn co 0 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
.control
set num_threads=1
foreach v 0.2 0.5 0.8
 alter vco dc = $v
 ac lin 1 1e6 1e6
 let c = -imag(i(vco))/(2*pi*1e6)*1e15
 echo "vco $v c_fF $&c"
end
.endc
.end
