reservoir of the t_d starving device
.lib cornerMOShv.lib mos_tt
.param vsp=1.99
Vd vddd 0 2.0
Vg vbp 0 0.975
Vsp sp 0 dc {vsp} ac 1
X1 sp vbp vddd vddd sg13_hv_pmos w=5u l=2u ng=1 m=1
.control
set num_threads=1
foreach v 1.99 1.8 1.6 1.4
 alterparam vsp = $v
 reset
 ac lin 1 1e6 1e6
 let c = -imag(i(vsp))/(2*pi*1e6)*1e15
 echo "vsp $v c_fF $&c"
end
.endc
.end
