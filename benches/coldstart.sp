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
* The steady bench's controller, compiled by make emit with START and CYCLES: it holds its start
* codes (cold_td and cold_pw) while the output rises and then searches as in the steady bench, for
* twice as many periods. Nothing resets a node when the search starts. A flag pin rises when its event is seen and counts as high
* above vdd/2.
.param cold_td=0 cold_pw=0
aflags [fon_a foff_a fon_b foff_b] [d_fon_a d_foff_a d_fon_b d_foff_b] flag_in
.model flag_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.func code_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vtd_start3 td_start3 0 {vdd*code_bit(cold_td, 8)}
vtd_start2 td_start2 0 {vdd*code_bit(cold_td, 4)}
vtd_start1 td_start1 0 {vdd*code_bit(cold_td, 2)}
vtd_start0 td_start0 0 {vdd*code_bit(cold_td, 1)}
vpw_start3 pw_start3 0 {vdd*code_bit(cold_pw, 8)}
vpw_start2 pw_start2 0 {vdd*code_bit(cold_pw, 4)}
vpw_start1 pw_start1 0 {vdd*code_bit(cold_pw, 2)}
vpw_start0 pw_start0 0 {vdd*code_bit(cold_pw, 1)}
astart [td_start3 td_start2 td_start1 td_start0 pw_start3 pw_start2 pw_start1 pw_start0]
+ [d_td_start3 d_td_start2 d_td_start1 d_td_start0 d_pw_start3 d_pw_start2 d_pw_start1 d_pw_start0] code_in
.model code_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
actrl [d_fon_a d_foff_a d_fon_b d_foff_b
+ d_td_start3 d_td_start2 d_td_start1 d_td_start0 d_pw_start3 d_pw_start2 d_pw_start1 d_pw_start0]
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
* The controller holds its reset codes for 90 periods and searches for 60, so the run ends 20
* periods after the search and the output is taken over its last 10. While the output still
* rises, a run cut short reads reach low, never high. vout_warm is the output of the separate run
* from the operating state (the steady bench), which benches/coldstart.py passes in.
.param cold_periods=170 t_cold={cold_periods/fc} measured_periods=10 max_step=50p vout_warm=0
.csparam t_stop={t_cold}
.csparam t_start={t_cold - measured_periods/fc}
.csparam max_step={max_step}
.csparam supply={vdd}
.csparam v90={0.9*vout_warm}
.csparam t_first={2/fc}
.csparam cold_td={cold_td}
.csparam cold_pw={cold_pw}

.control
set num_threads=1

* START CODES: whole codes from 0 to 15
if (cold_td ne floor(cold_td)) or (cold_td lt 0) or (cold_td gt 15) or (cold_pw ne floor(cold_pw)) or (cold_pw lt 0) or (cold_pw gt 15)
  echo "coldstart: the start codes cold_td $&cold_td and cold_pw $&cold_pw are not whole codes from 0 to 15"
  quit 1
end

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

* CODES on the pins. Those driven two periods into the run are the start codes, and must be
* cold_td and cold_pw on both legs.
let half = supply / 2
let last = length(v(out)) - 1
let td_a_pins = (v(td_a3) gt half)*8 + (v(td_a2) gt half)*4 + (v(td_a1) gt half)*2 + (v(td_a0) gt half)
let pw_a_pins = (v(pw_a3) gt half)*8 + (v(pw_a2) gt half)*4 + (v(pw_a1) gt half)*2 + (v(pw_a0) gt half)
let td_b_pins = (v(td_b3) gt half)*8 + (v(td_b2) gt half)*4 + (v(td_b1) gt half)*2 + (v(td_b0) gt half)
let pw_b_pins = (v(pw_b3) gt half)*8 + (v(pw_b2) gt half)*4 + (v(pw_b1) gt half)*2 + (v(pw_b0) gt half)
meas tran start_td find td_a_pins at=$&t_first > /dev/null
meas tran start_pw find pw_a_pins at=$&t_first > /dev/null
meas tran start_td_b find td_b_pins at=$&t_first > /dev/null
meas tran start_pw_b find pw_b_pins at=$&t_first > /dev/null
print start_td start_pw
if (start_td ne cold_td) or (start_pw ne cold_pw) or (start_td_b ne cold_td) or (start_pw_b ne cold_pw)
  echo "coldstart: the controller started from TD $&start_td, PW $&start_pw on leg A and TD $&start_td_b, PW $&start_pw_b on leg B, not from cold_td $&cold_td, cold_pw $&cold_pw"
  quit 1
end

* CODES at the end of the run, and whether the search settled
let cold_td_a = td_a_pins[last]
let cold_pw_a = pw_a_pins[last]
let cold_td_b = td_b_pins[last]
let cold_pw_b = pw_b_pins[last]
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
