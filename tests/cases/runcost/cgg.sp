gate charge of the switches, gate 2 V to 0 V with drain and source at 2 V
.lib cornerMOShv.lib mos_tt
.temp 27
.options method=gear
vg g 0 pwl(0 2 1n 0)
vp d 0 2
xp d g d d sg13_hv_pmos w=150u l=0.4u ng=15
vgn gn 0 pwl(0 0 1n 2)
xn 0 gn 0 0 sg13_hv_nmos w=200u l=0.45u ng=20
.control
set num_threads=1
tran 5p 1n
let qp = integ(i(vg))
let qn = integ(i(vgn))
let cp = qp[length(qp)-1]/2
let cn = qn[length(qn)-1]/2
print cp cn
.endc
.end
