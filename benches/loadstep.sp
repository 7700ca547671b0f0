loadstep: rect144 from its operating point with searched codes, its load stepped from 2 kOhm to 1 kOhm and back

* SOURCE AND LOAD
* A floating differential source with half the series resistance in each leg; the pins' currents
* pass through 0 V sources so that the input power is taken at the block.
vsrc sp sn sin(0 {vamp} {fc})
rsp sp rp {rsrc/2}
rsn sn rn {rsrc/2}
rgnd sn 0 1G
vinp rp rfp 0
vinn rn rfn 0
rload out 0 {rload}
* The second half of the load is switched in between t_down and t_up
rstep out nstep {rload}
sstep nstep 0 step 0 load_switch
.model load_switch sw(vt=0.5 vh=0 ron=1m roff=1e12)
vstep step 0 pwl(0 0 {t_down} 0 {t_down + 10p} 1 {t_up} 1 {t_up + 10p} 0)

* STRAPS
* VOUT, VCAP, VDDA and VDDD meet at out through 0 V sources, so that each current is measured apart.
vmout vout out 0
vscap out vcap 0
vsa out vdda 0
vsd out vddd 0

xdut rfp rfn vout vcap vdda vddd 0
+ td_a3 td_a2 td_a1 td_a0 td_b3 td_b2 td_b1 td_b0 pw_a3 pw_a2 pw_a1 pw_a0 pw_b3 pw_b2 pw_b1 pw_b0
+ fon_a fon_b foff_a foff_b rect144

* CONTROLLER
* The search runs in Verilog (benches/steady_ctrl.v, compiled by make emit into build/rect144): it
* reads the four flags and its start codes, and drives the sixteen code bits. A flag pin rises when
* its event is seen and counts as high above vdd/2. Both legs start from the codes that powrix size
* predicts for this corner's mos, which reach the controller as four bits each.
aflags [fon_a foff_a fon_b foff_b] [d_fon_a d_foff_a d_fon_b d_foff_b] flag_in
.model flag_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
.func code_bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}
vtd_start3 td_start3 0 {vdd*code_bit(pred_td_code, 8)}
vtd_start2 td_start2 0 {vdd*code_bit(pred_td_code, 4)}
vtd_start1 td_start1 0 {vdd*code_bit(pred_td_code, 2)}
vtd_start0 td_start0 0 {vdd*code_bit(pred_td_code, 1)}
vpw_start3 pw_start3 0 {vdd*code_bit(pred_pw_code, 8)}
vpw_start2 pw_start2 0 {vdd*code_bit(pred_pw_code, 4)}
vpw_start1 pw_start1 0 {vdd*code_bit(pred_pw_code, 2)}
vpw_start0 pw_start0 0 {vdd*code_bit(pred_pw_code, 1)}
astart [td_start3 td_start2 td_start1 td_start0 pw_start3 pw_start2 pw_start1 pw_start0]
+ [d_td_start3 d_td_start2 d_td_start1 d_td_start0 d_pw_start3 d_pw_start2 d_pw_start1 d_pw_start0] code_in
.model code_in adc_bridge(in_low={vdd/2} in_high={vdd/2})
actrl [d_fon_a d_foff_a d_fon_b d_foff_b
+ d_td_start3 d_td_start2 d_td_start1 d_td_start0 d_pw_start3 d_pw_start2 d_pw_start1 d_pw_start0]
+ [d_td_a3 d_td_a2 d_td_a1 d_td_a0 d_pw_a3 d_pw_a2 d_pw_a1 d_pw_a0
+ d_td_b3 d_td_b2 d_td_b1 d_td_b0 d_pw_b3 d_pw_b2 d_pw_b1 d_pw_b0 d_settled d_running] search
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rect144/steady_ctrl"]
acodes [d_td_a3 d_td_a2 d_td_a1 d_td_a0 d_pw_a3 d_pw_a2 d_pw_a1 d_pw_a0
+ d_td_b3 d_td_b2 d_td_b1 d_td_b0 d_pw_b3 d_pw_b2 d_pw_b1 d_pw_b0 d_settled d_running]
+ [td_a3 td_a2 td_a1 td_a0 pw_a3 pw_a2 pw_a1 pw_a0 td_b3 td_b2 td_b1 td_b0 pw_b3 pw_b2 pw_b1 pw_b0 settled running] code_out
.model code_out dac_bridge(out_low=0 out_high={vdd})
rsettled settled 0 1meg
rrunning running 0 1meg

* The output starts where powrix size puts it at this corner
.ic v(out)={pred_vout_v} v(vcap)={pred_vout_v}
* The block's latches give the operating point more than one solution, and with mismatch ngspice's
* gmin and source stepping failed in 6 of 8 samples and started the run from 0 V. 10 GOhm from every
* node to ground lets it converge, and draws 0.2 nA a node.
.options rshunt=1e10

* FILTERED OUTPUT
* An RC of two periods takes the ripple out of VOUT (about 1/25 at twice the carrier), so that the
* recovery is read from the output's mean. It adds about 14 ns to each recovery.
bfilter vin_filter 0 v=v(out)
rfilter vin_filter vf 1k
cfilter vf 0 {2/(fc*1k)}

* WINDOWS in whole carrier periods: search and settling, the 1 kOhm phase and the 2 kOhm phase
.param search_periods=30 settle_periods=20 low_periods=100 high_periods=150 max_step=50p
.param t_down={(search_periods + settle_periods)/fc} t_up={(search_periods + settle_periods + low_periods)/fc}
.csparam t_before={(search_periods + settle_periods - 10)/fc}
.csparam t_down={t_down}
.csparam t_up={t_up}
.csparam t_low_end={t_up - 10/fc}
.csparam t_stop={t_up + high_periods/fc}
.csparam t_end={t_up + (high_periods - 10)/fc}
.csparam max_step={max_step}
.csparam supply={vdd}
.csparam t_first={2/fc}
.csparam pred_td_code={pred_td_code}
.csparam pred_pw_code={pred_pw_code}
.csparam corner_mos={mos}

.control
set num_threads=1

* START CODES: predicted.spice gives whole codes from 0 to 15 for mos -1, 0 and +1 only
if (pred_td_code ne floor(pred_td_code)) or (pred_td_code lt 0) or (pred_td_code gt 15) or (pred_pw_code ne floor(pred_pw_code)) or (pred_pw_code lt 0) or (pred_pw_code gt 15)
  echo "loadstep: no predicted codes for mos = $&corner_mos in predicted.spice (TD $&pred_td_code, PW $&pred_pw_code)"
  quit 1
end

save v(out) v(vf) v(settled) v(running)
+ v(td_a3) v(td_a2) v(td_a1) v(td_a0) v(pw_a3) v(pw_a2) v(pw_a1) v(pw_a0)
+ v(td_b3) v(td_b2) v(td_b1) v(td_b0) v(pw_b3) v(pw_b2) v(pw_b1) v(pw_b0)
tran $&max_step $&t_stop 0 $&max_step

* CONTROLLER: a program that never started leaves every code pin low, which would read as a search
* that did not settle; the deck stops instead, with the cause and exit code 1
if vecmax(v(running)) lt supply/2
  echo "loadstep: no controller ran (no program at $ROOT/build/rect144/steady_ctrl, or vvp could not load it)"
  quit 1
end

* START CODES that the controller drove two periods into the run, before its first decision
let half = supply / 2
let td_a_pins = (v(td_a3) gt half)*8 + (v(td_a2) gt half)*4 + (v(td_a1) gt half)*2 + (v(td_a0) gt half)
let pw_a_pins = (v(pw_a3) gt half)*8 + (v(pw_a2) gt half)*4 + (v(pw_a1) gt half)*2 + (v(pw_a0) gt half)
let td_b_pins = (v(td_b3) gt half)*8 + (v(td_b2) gt half)*4 + (v(td_b1) gt half)*2 + (v(td_b0) gt half)
let pw_b_pins = (v(pw_b3) gt half)*8 + (v(pw_b2) gt half)*4 + (v(pw_b1) gt half)*2 + (v(pw_b0) gt half)
meas tran start_td find td_a_pins at=$&t_first > /dev/null
meas tran start_pw find pw_a_pins at=$&t_first > /dev/null
meas tran start_td_b find td_b_pins at=$&t_first > /dev/null
meas tran start_pw_b find pw_b_pins at=$&t_first > /dev/null
print start_td start_pw
if (start_td ne pred_td_code) or (start_pw ne pred_pw_code) or (start_td_b ne pred_td_code) or (start_pw_b ne pred_pw_code)
  echo "loadstep: the controller started from TD $&start_td, PW $&start_pw on leg A and TD $&start_td_b, PW $&start_pw_b on leg B, not from the predicted TD $&pred_td_code, PW $&pred_pw_code"
  quit 1
end

let last = length(v(out)) - 1
let search_settled = v(settled)[last] gt supply/2
meas tran vout_2k avg v(out) from=$&t_before to=$&t_down > /dev/null
meas tran vout_1k avg v(out) from=$&t_low_end to=$&t_up > /dev/null
meas tran vout_end avg v(out) from=$&t_end to=$&t_stop > /dev/null
meas tran vout_low min v(out) from=$&t_down to=$&t_up > /dev/null
meas tran vout_high max v(out) from=$&t_up to=$&t_stop > /dev/null

* RECOVERY: the filtered output within 10 mV of the phase's final mean
let band_down = vout_1k + 10m
let band_up = vout_end - 10m
let t_in_down = -1
let t_in_up = -1
meas tran t_in_down when v(vf)=$&band_down fall=1 from=$&t_down > /dev/null
meas tran t_in_up when v(vf)=$&band_up rise=1 from=$&t_up > /dev/null

let droop_mv = 1000*(vout_2k - vout_low)
let overshoot_mv = 1000*(vout_high - vout_end)
let step_mv = 1000*(vout_2k - vout_1k)
let recover_down_ns = 1e9*(t_in_down - t_down)
let recover_up_ns = 1e9*(t_in_up - t_up)
if t_in_down lt 0
  echo "loadstep: the output did not come within 10 mV of its 1 kOhm level"
  let recover_down_ns = 1e9*(t_up - t_down)
end
if t_in_up lt 0
  echo "loadstep: the output did not come within 10 mV of its final level"
  let recover_up_ns = 1e9*(t_stop - t_up)
end
if search_settled lt 1
  echo "loadstep: the search did not settle within its periods"
end
let recover_ns = recover_down_ns
if recover_up_ns gt recover_ns
  let recover_ns = recover_up_ns
end
let vout_2k_v = vout_2k
let vout_1k_v = vout_1k
print search_settled vout_2k_v vout_1k_v step_mv droop_mv overshoot_mv recover_down_ns recover_up_ns recover_ns
.endc

.end
