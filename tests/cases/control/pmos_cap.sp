pmos cap states
.lib cornerMOShv.lib mos_tt
.param vsd=0 vg=0.5
Vw w 0 2.0
Vsd sd 0 {vsd}
Vg g 0 dc {vg} ac 1
X1 sd g sd w sg13_hv_pmos w=10u l=0.4u ng=1 m=1
.control
set num_threads=1
foreach s 0 2
 foreach v 0.1 0.5 0.9
  alterparam vsd = $s
  alterparam vg = $v
  reset
  ac lin 1 1e6 1e6
  let c = -imag(i(vg))/(2*pi*1e6)/10e-6*1e6
  echo "sd $s vg $v c_fF_per_um $&c"
 end
end
.endc
.end
