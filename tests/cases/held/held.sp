held: rect144 at its operating point with both legs' codes held at TD 11 and PW 3 by DC sources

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

* CODES from t = 0, where the steady bench has its controller
vtd_a3 td_a3 0 {vdd}
vtd_a2 td_a2 0 0
vtd_a1 td_a1 0 {vdd}
vtd_a0 td_a0 0 {vdd}
vtd_b3 td_b3 0 {vdd}
vtd_b2 td_b2 0 0
vtd_b1 td_b1 0 {vdd}
vtd_b0 td_b0 0 {vdd}
vpw_a3 pw_a3 0 0
vpw_a2 pw_a2 0 0
vpw_a1 pw_a1 0 {vdd}
vpw_a0 pw_a0 0 {vdd}
vpw_b3 pw_b3 0 0
vpw_b2 pw_b2 0 0
vpw_b1 pw_b1 0 {vdd}
vpw_b0 pw_b0 0 {vdd}

.ic v(out)={pred_vout_v} v(vcap)={pred_vout_v}
.options rshunt=1e10

* WINDOW of 50 carrier periods
* The step is 25 ps. In the steady bench the adc_bridge that reads the flags holds the steps near
* 25 ps, and without it at 50 ps a flag latch at ff_m20 decided within one step, where ngspice's
* Newton iteration ran away to NaN and the run stopped.
.param periods=50 max_step=25p
.csparam t_stop={periods/fc}
.csparam max_step={max_step}

.control
set num_threads=1
save v(out)
tran $&max_step $&t_stop 0 $&max_step

* END of the run, which falls short of t_stop when the transient stopped
let last = length(time) - 1
let t_end_ns = 1e9*time[last]
let t_stop_ns = 1e9*t_stop
let vout_end = v(out)[last]
print t_end_ns t_stop_ns vout_end
.endc

.end
