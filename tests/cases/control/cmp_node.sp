comparator output node without its inverter
.lib cornerMOShv.lib mos_tt
Vdda vdda 0 2.1
Vcg cg 0 1.1
Vleg leg 0 2.2
Vbn vbn 0 0.87
Vco co 0 dc 0.5 ac 1
XM2 co cg leg vdda sg13_hv_pmos w=8u l=0.6u ng=8 m=1
Vco2 co2 0 dc 0.5 ac 1
XMS2 co2 vbn 0 0 sg13_hv_nmos w=8u l=2u ng=1 m=1
Vco3 co3 0 dc 0.5 ac 1
XMP outn co3 vdda vdda sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
XMN outn co3 0 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
Vout outn 0 2.1
.control
set num_threads=1
foreach v 0.2 0.5 0.8 1.1
 alter vco dc = $v
 alter vco2 dc = $v
 alter vco3 dc = $v
 ac lin 1 1e6 1e6
 let c = -imag(i(vco))/(2*pi*1e6)*1e15
 let c2 = -imag(i(vco2))/(2*pi*1e6)*1e15
 let c3 = -imag(i(vco3))/(2*pi*1e6)*1e15
 echo "vco $v signal_fF $&c sink_fF $&c2 inverter_fF $&c3"
end
.endc
.end
