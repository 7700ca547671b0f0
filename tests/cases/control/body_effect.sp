body effect
* @MOS@ and @T@ take the section of cornerMOShv.lib and the temperature of a corner
.lib cornerMOShv.lib @MOS@
.temp @T@
.param vsb=0
Vd d 0 1.2
Vg g 0 0.9
Vs s 0 {vsb}
X1 d g s 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
.control
set num_threads=1
foreach v 0 0.1 0.2 0.3
 alterparam vsb = $v
 reset
 op
 let vt = @n.x1.nsg13_hv_nmos[vth]
 echo "vsb $v vth $&vt"
end
.endc
.end
