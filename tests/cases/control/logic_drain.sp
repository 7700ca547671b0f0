drain capacitances of the logic devices
.lib cornerMOShv.lib mos_tt
* Gate-drain capacitance per um with 1 V on the gate and 1 V across, in 10 fingers of 1 um: the
* AC drive on the gate, the drain's current
Vgn gn 0 dc 1.0 ac 1
Vdn dn 0 1.0
X1 dn gn 0 0 sg13_hv_nmos w=10u l=0.45u ng=10 m=1
Vs s 0 2.0
Vgp gp 0 dc 1.0 ac 1
Vdp dp 0 1.0
X2 dp gp s s sg13_hv_pmos w=10u l=0.4u ng=10 m=1
* The same with the gate at the source, where only the overlap is left
Vgn0 gn0 0 dc 0 ac 1
Vdn0 dn0 0 1.0
X3 dn0 gn0 0 0 sg13_hv_nmos w=10u l=0.45u ng=10 m=1
Vgp0 gp0 0 dc 2.0 ac 1
Vdp0 dp0 0 1.0
X4 dp0 gp0 s s sg13_hv_pmos w=10u l=0.4u ng=10 m=1
* The whole drain of one finger of 0.6 um (NMOS) and 2.4 um (PMOS), gate at the source, 1 V across
Vdn1 dn1 0 dc 1.0 ac 1
X5 dn1 0 0 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 m=1
Vdp1 dp1 0 dc 1.0 ac 1
X6 dp1 s s s sg13_hv_pmos w=2.4u l=0.4u ng=1 m=1
.control
set num_threads=1
ac lin 1 1e6 1e6
let w = 2*pi*1e6
let cgd_n = imag(i(vdn))/w*1e15/10
let cgd_p = imag(i(vdp))/w*1e15/10
let ov_n = imag(i(vdn0))/w*1e15/10
let ov_p = imag(i(vdp0))/w*1e15/10
let cdd_n = -imag(i(vdn1))/w*1e15/0.6
let cdd_p = -imag(i(vdp1))/w*1e15/2.4
let jn = cdd_n - ov_n
let jp = cdd_p - ov_p
echo "cgd_fF_per_um nmos $&cgd_n pmos $&cgd_p"
echo "overlap_fF_per_um nmos $&ov_n pmos $&ov_p"
echo "junction_fF_per_um nmos $&jn pmos $&jp"
.endc
.end
