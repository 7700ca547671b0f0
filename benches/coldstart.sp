coldstart: rect144 from 0 V with the reset codes, its codes searched once the output has risen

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

* CONTROLLER
* The steady bench's controller, compiled by make emit with START: it holds its reset codes (TD 0,
* PW 0) while the output rises and then searches as in the steady bench. Nothing resets a node when
* the search starts.
aflags [fon_a foff_a fon_b foff_b] [d_fon_a d_foff_a d_fon_b d_foff_b] flag_in
.model flag_in adc_bridge(in_low={vdd/4} in_high={vdd/4})
actrl [d_fon_a d_foff_a d_fon_b d_foff_b]
+ [d_td_a3 d_td_a2 d_td_a1 d_td_a0 d_pw_a3 d_pw_a2 d_pw_a1 d_pw_a0
+ d_td_b3 d_td_b2 d_td_b1 d_td_b0 d_pw_b3 d_pw_b2 d_pw_b1 d_pw_b0 d_settled d_running] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rect144/coldstart_ctrl"]
acodes [d_td_a3 d_td_a2 d_td_a1 d_td_a0 d_pw_a3 d_pw_a2 d_pw_a1 d_pw_a0
+ d_td_b3 d_td_b2 d_td_b1 d_td_b0 d_pw_b3 d_pw_b2 d_pw_b1 d_pw_b0 d_settled d_running]
+ [td_a3 td_a2 td_a1 td_a0 pw_a3 pw_a2 pw_a1 pw_a0 td_b3 td_b2 td_b1 td_b0 pw_b3 pw_b2 pw_b1 pw_b0 settled running] code_out
.model code_out dac_bridge(out_low=0 out_high={vdd})
rsettled settled 0 1meg
rrunning running 0 1meg

* Every node starts at 0 V: the source is at 0 V at time 0, so the operating point is all zero
.options rshunt=1e10

* WINDOWS
* The output is taken over the last 10 periods of the run. vout_warm is the output of the separate
* run from the operating state (the steady bench), which benches/coldstart.py passes in.
.param t_cold=2.2u measured_periods=10 max_step=50p vout_warm=0
.csparam t_stop={t_cold}
.csparam t_start={t_cold - measured_periods/fc}
.csparam max_step={max_step}
.csparam supply={vdd}
.csparam v90={0.9*vout_warm}

.control
set num_threads=1
save v(out) v(settled) v(running) v(xdut.ga) v(xdut.gb) v(rfp) v(rfn) v(fon_a) v(foff_a)
+ v(td_a3) v(td_a2) v(td_a1) v(td_a0) v(pw_a3) v(pw_a2) v(pw_a1) v(pw_a0)
+ v(td_b3) v(td_b2) v(td_b1) v(td_b0) v(pw_b3) v(pw_b2) v(pw_b1) v(pw_b0)
tran $&max_step $&t_stop 0 $&max_step

* CONTROLLER: a program that never started leaves every code pin low, which would read as a search
* that did not settle; the deck stops instead, with the cause and exit code 1
if vecmax(v(running)) lt supply/2
  echo "coldstart: no controller ran (no program at $ROOT/build/rect144/coldstart_ctrl, or vvp could not load it)"
  quit 1
end

* CODES at the end of the run, and whether the search settled
let half = supply / 2
let last = length(v(out)) - 1
let cold_td_a = (v(td_a3)[last] gt half)*8 + (v(td_a2)[last] gt half)*4 + (v(td_a1)[last] gt half)*2 + (v(td_a0)[last] gt half)
let cold_pw_a = (v(pw_a3)[last] gt half)*8 + (v(pw_a2)[last] gt half)*4 + (v(pw_a1)[last] gt half)*2 + (v(pw_a0)[last] gt half)
let cold_td_b = (v(td_b3)[last] gt half)*8 + (v(td_b2)[last] gt half)*4 + (v(td_b1)[last] gt half)*2 + (v(td_b0)[last] gt half)
let cold_pw_b = (v(pw_b3)[last] gt half)*8 + (v(pw_b2)[last] gt half)*4 + (v(pw_b1)[last] gt half)*2 + (v(pw_b0)[last] gt half)
let cold_settled = v(settled)[last] gt half
let vout_first = v(out)[0]
let run_ns = 1e9*t_stop
print cold_td_a cold_pw_a cold_td_b cold_pw_b cold_settled vout_first run_ns

* OUTPUT at the end, and the first time it reaches 90 % of the separate run's output
meas tran vout_cold avg v(out) from=$&t_start to=$&t_stop
let vout_cold_v = vout_cold
print vout_cold_v
* An output that never reaches 90 % leaves t90 at -1, and the measure prints an error line
let t90 = -1
meas tran t90 when v(out)=$&v90 rise=1
if t90 gt 0
  let t90_ns = 1e9*t90
  print t90_ns
end
.endc

.end
