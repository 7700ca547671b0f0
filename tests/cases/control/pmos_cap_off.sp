code capacitors of both lines, engaged and off, against their gate
.lib cornerMOShv.lib mos_tt
* Engaged: source and drain at the code bits' 2.0 V. Off: at 0 V. The well at VDDD, 2.1 V.
Vb b 0 2.1
Vsd sd 0 2.0
Vg4 g4 0 dc 0.5 ac 1
X1 sd g4 sd b sg13_hv_pmos w=4u l=0.4u ng=1 m=1
Vo4 o4 0 dc 0.5 ac 1
X2 0 o4 0 b sg13_hv_pmos w=4u l=0.4u ng=1 m=1
Vg6 g6 0 dc 0.5 ac 1
X3 sd g6 sd b sg13_hv_pmos w=4u l=0.6u ng=1 m=1
Vo6 o6 0 dc 0.5 ac 1
X4 0 o6 0 b sg13_hv_pmos w=4u l=0.6u ng=1 m=1
.control
set num_threads=1
foreach v 0.2 0.5 0.8 1.0 1.2 1.4
 alter vg4 dc = $v
 alter vo4 dc = $v
 alter vg6 dc = $v
 alter vo6 dc = $v
 ac lin 1 1e6 1e6
 let w = 2*pi*1e6*4
 let e4 = -imag(i(vg4))/w*1e15
 let f4 = -imag(i(vo4))/w*1e15
 let e6 = -imag(i(vg6))/w*1e15
 let f6 = -imag(i(vo6))/w*1e15
 echo "gate $v fF_per_um L0.4 engaged $&e4 off $&f4 L0.6 engaged $&e6 off $&f6"
end
.endc
.end
