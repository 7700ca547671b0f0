cold_held: rect144 from 0 V with both legs' codes held at TD and PW by DC sources, the output after 0.7 us

* SOURCE AND LOAD
vsrc sp sn sin(0 {vamp} {fc})
rsp sp rp {rsrc/2}
rsn sn rn {rsrc/2}
rgnd sn 0 1G
vinp rp rfp 0
vinn rn rfn 0
rload out 0 {rload}

* STRAPS
vmout vout out 0
vscap out vcap 0
vsa out vdda 0
vsd out vddd 0

xdut rfp rfn vout vcap vdda vddd 0
+ td_a3 td_a2 td_a1 td_a0 td_b3 td_b2 td_b1 td_b0 pw_a3 pw_a2 pw_a1 pw_a0 pw_b3 pw_b2 pw_b1 pw_b0
+ fon_a fon_b foff_a foff_b rect144

* CODES from t = 0, where the coldstart bench has its controller
.param td_code=0 pw_code=0
.func code_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vtd_a3 td_a3 0 {vdd*code_bit(td_code, 8)}
vtd_a2 td_a2 0 {vdd*code_bit(td_code, 4)}
vtd_a1 td_a1 0 {vdd*code_bit(td_code, 2)}
vtd_a0 td_a0 0 {vdd*code_bit(td_code, 1)}
vtd_b3 td_b3 0 {vdd*code_bit(td_code, 8)}
vtd_b2 td_b2 0 {vdd*code_bit(td_code, 4)}
vtd_b1 td_b1 0 {vdd*code_bit(td_code, 2)}
vtd_b0 td_b0 0 {vdd*code_bit(td_code, 1)}
vpw_a3 pw_a3 0 {vdd*code_bit(pw_code, 8)}
vpw_a2 pw_a2 0 {vdd*code_bit(pw_code, 4)}
vpw_a1 pw_a1 0 {vdd*code_bit(pw_code, 2)}
vpw_a0 pw_a0 0 {vdd*code_bit(pw_code, 1)}
vpw_b3 pw_b3 0 {vdd*code_bit(pw_code, 8)}
vpw_b2 pw_b2 0 {vdd*code_bit(pw_code, 4)}
vpw_b1 pw_b1 0 {vdd*code_bit(pw_code, 2)}
vpw_b0 pw_b0 0 {vdd*code_bit(pw_code, 1)}

* Every node starts at 0 V: the source is at 0 V at time 0, so the operating point is all zero
.options rshunt=1e10

* WINDOW of 101 carrier periods (0.7 us), the output taken over the last 10
* The step is 25 ps, as in held.sp: nothing reads the flags, so no adc_bridge holds the step down.
.param periods=101 max_step=25p
.csparam t_stop={periods/fc}
.csparam t_start={(periods - 10)/fc}
.csparam max_step={max_step}
.csparam held_td={td_code}
.csparam held_pw={pw_code}

.control
set num_threads=1
save v(out)
tran $&max_step $&t_stop 0 $&max_step
meas tran vout_held_v avg v(out) from=$&t_start to=$&t_stop
print held_td held_pw
.endc

.end
