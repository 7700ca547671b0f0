gate capacitance of the swp device alone over its gate swing

* Source, drain and well at vdd as in the sw bench; the gate steps from vdd (off) to 0 (on).
xp vdd_node g vdd_node vdd_node sg13_hv_pmos w={pmos_w} l={pmos_l} ng={pmos_ng}
vs vdd_node 0 {vdd}
vg g 0 dc {vdd} ac 1

.csparam vdd_v={vdd}

.control
set num_threads=1
foreach k 0 1 2 3 4
  let vg_v = vdd_v * (1 - $k / 4)
  alter vg dc = $&vg_v
  ac lin 1 1meg 1meg
  let cgate_ff = -imag(i(vg)) / (2 * pi * 1meg) * 1e15
  echo "cgate_ff_$k = $&cgate_ff"
end
.endc

.end
