threshold shift of the logic devices against their bulk
.lib cornerMOShv.lib mos_tt
* Each device carries 2 uA per um of width at 1 V across; the gate that gives it is found with
* the source 0 to 1 V away from the bulk
.param vsb=0
Vbp bp 0 2.1
Vsp sp 0 {2.1-vsb}
Vdp dp 0 {1.1-vsb}
Vgp gp 0 0
X1 dp gp sp bp sg13_hv_pmos w=1u l=0.4u ng=1 m=1
Vsn sn 0 {vsb}
Vdn dn 0 {1+vsb}
Vgn gn 0 0
X2 dn gn sn 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
.control
set num_threads=1
foreach vsb 0 0.2 0.4 0.6 0.8 1.0
 alterparam vsb = $vsb
 reset
 dc vgp 2.1 -1 -0.002
 let ipm = abs(i(vsp))
 meas dc gp_at when ipm=2e-6 cross=1
 let vsg = 2.1 - $vsb - gp_at
 echo "vsb $vsb pmos_vsg $&vsg"
 dc vgn 0 3.1 0.002
 let inm = abs(i(vsn))
 meas dc gn_at when inm=2e-6 cross=1
 let vgs = gn_at - $vsb
 echo "vsb $vsb nmos_vgs $&vgs"
end
.endc
.end
