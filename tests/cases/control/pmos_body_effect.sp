body effect of the pmos
* @MOS@ and @T@ take the section of cornerMOShv.lib and the temperature of a corner
.lib cornerMOShv.lib @MOS@
.temp @T@
.param vbs=0
Vb b 0 {2.0+vbs}
Vs s 0 2.0
Vg g 0 1.1
Vd d 0 0.8
X1 d g s b sg13_hv_pmos w=8u l=0.6u ng=16 m=1
.control
set num_threads=1
foreach v 0 0.1 0.2 0.3
 alterparam vbs = $v
 reset
 op
 let vt = @n.x1.nsg13_hv_pmos[vth]
 echo "vbs $v vth $&vt"
end
.endc
.end
