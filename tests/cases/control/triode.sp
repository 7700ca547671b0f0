drain current against the voltage across, below the tables' 1 V sweep
.lib cornerMOShv.lib mos_tt
* A starving PMOS and a comparator sink at their bias, a logic NMOS and PMOS fully on
Vs s 0 2.097
Vgp gp 0 1.0909
Vdp dp 0 1.0
X1 dp gp s s sg13_hv_pmos w=5.6u l=2u ng=1 m=1
Vgn gn 0 0.8701
Vdn dn 0 1.0
X2 dn gn 0 0 sg13_hv_nmos w=8u l=2u ng=1 m=1
Vgl gl 0 2.097
Vdl dl 0 1.0
X3 dl gl 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
Vgq gq 0 0
Vdq dq 0 1.0
X4 dq gq s s sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
.control
set num_threads=1
foreach v 0.05 0.1 0.2 0.3 0.4 0.5 0.6 0.76 1.0 1.5 2.0
 alter vdn dc = $v
 alter vdl dc = $v
 let vp = 2.097 - $v
 alter vdp dc = vp
 alter vdq dc = vp
 op
 echo "vds $v starve_pmos_A $&i(vdp) sink_nmos_A $&i(vdn) logic_nmos_A $&i(vdl) logic_pmos_A $&i(vdq)"
end
.endc
.end
