steady: rect144 at its operating point, each leg's codes searched from its own flags, then PCE, VCE, qrev, ripple and currents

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
* start_offset moves the start away from the prediction, for a run that probes the search's sensitivity
.param start_offset=0
.ic v(out)={pred_vout_v + start_offset} v(vcap)={pred_vout_v + start_offset}
* The block's latches give the operating point more than one solution, and with mismatch ngspice's
* gmin and source stepping failed in 6 of 8 samples and started the run from 0 V. 10 GOhm from every
* node to ground lets it converge, and draws 0.2 nA a node.
.options rshunt=1e10

* WINDOWS in whole carrier periods: the search, the settling and the measured periods
* The short form measures 10 periods, not 30, so that a run stays within 1.3 CPU-minutes: the block
* runs at 1.5 CPU-s a period at a 50 ps step. The full form measures 200.
.param search_periods=30 settle_periods=10 measured_periods=10 max_step=50p
.csparam t_search={search_periods/fc}
.csparam t_first={2/fc}
.csparam t_start={(search_periods + settle_periods)/fc}
.csparam t_stop={(search_periods + settle_periods + measured_periods)/fc}
.csparam measured={measured_periods}
.csparam max_step={max_step}
.csparam f_carrier={fc}
.csparam r_load={rload}
.csparam supply={vdd}

* PREDICTIONS of powrix size at this corner
.csparam pred_pce={pred_pce_pct}
.csparam pred_vce={pred_vce}
.csparam pred_ripple={pred_ripple_mv}
.csparam pred_ibias={pred_ibias_ua}
.csparam pred_vout={pred_vout_v}
.csparam vout_begin={pred_vout_v + start_offset}
.csparam start_offset_v={start_offset}
.csparam pred_idrv_ua={pred_idrv_ua}
.csparam pred_vddd_ua={pred_vddd_ua}
.csparam pred_td_code={pred_td_code}
.csparam pred_pw_code={pred_pw_code}
.csparam corner_mos={mos}

.control
set num_threads=1

* START CODES: predicted.spice gives whole codes from 0 to 15 for mos -1, 0 and +1 only
if (pred_td_code ne floor(pred_td_code)) or (pred_td_code lt 0) or (pred_td_code gt 15) or (pred_pw_code ne floor(pred_pw_code)) or (pred_pw_code lt 0) or (pred_pw_code gt 15)
  echo "steady: no predicted codes for mos = $&corner_mos in predicted.spice (TD $&pred_td_code, PW $&pred_pw_code)"
  quit 1
end

save v(rfp) v(rfn) v(out) v(settled) v(running) i(vinp) i(vinn) i(vmout) i(vsa) i(vsd)
+ v(td_a3) v(td_a2) v(td_a1) v(td_a0) v(pw_a3) v(pw_a2) v(pw_a1) v(pw_a0)
+ v(td_b3) v(td_b2) v(td_b1) v(td_b0) v(pw_b3) v(pw_b2) v(pw_b1) v(pw_b0)
+ @n.xdut.xswpa.xmp.nsg13_hv_pmos[ids] @n.xdut.xswpb.xmp.nsg13_hv_pmos[ids]
tran $&max_step $&t_stop 0 $&max_step

* CONTROLLER: a program that never started leaves every code pin low, which would read as a search
* that did not settle; the deck stops instead, with the cause and exit code 1
if vecmax(v(running)) lt supply/2
  echo "steady: no controller ran (no program at $ROOT/build/rect144/steady_ctrl, or vvp could not load it)"
  quit 1
end

* CODES on the pins. Those driven two periods into the run, before the first decision, are the
* start codes, and must be the predicted ones on both legs.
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
if (start_td ne pred_td_code) or (start_pw ne pred_pw_code) or (start_td_b ne pred_td_code) or (start_pw_b ne pred_pw_code)
  echo "steady: the controller started from TD $&start_td, PW $&start_pw on leg A and TD $&start_td_b, PW $&start_pw_b on leg B, not from the predicted TD $&pred_td_code, PW $&pred_pw_code"
  quit 1
end

* START: a run whose operating point failed starts cold, and its figures must not pass
let vout_start = v(out)[0]
let started = abs(vout_start - vout_begin) lt 1m

* CODES at the end of the search, and whether it settled
let td_a = td_a_pins[last]
let pw_a = pw_a_pins[last]
let td_b = td_b_pins[last]
let pw_b = pw_b_pins[last]
let search_settled = v(settled)[last] gt half
let pred_td = pred_td_code
let pred_pw = pred_pw_code
print td_a pw_a td_b pw_b pred_td pred_pw search_settled

* POWER AND OUTPUT over the measured periods
let pin = v(rfp)*i(vinp) + v(rfn)*i(vinn)
let pload = v(out)*v(out)/r_load
let vdiff = v(rfp) - v(rfn)
meas tran pin_avg avg pin from=$&t_start to=$&t_stop > /dev/null
meas tran pload_avg avg pload from=$&t_start to=$&t_stop > /dev/null
meas tran vout_v avg v(out) from=$&t_start to=$&t_stop > /dev/null
meas tran vout_max max v(out) from=$&t_start to=$&t_stop > /dev/null
meas tran vout_min min v(out) from=$&t_start to=$&t_stop > /dev/null
meas tran vin_peak max vdiff from=$&t_start to=$&t_stop > /dev/null
meas tran ia_avg avg i(vsa) from=$&t_start to=$&t_stop > /dev/null
meas tran id_avg avg i(vsd) from=$&t_start to=$&t_stop > /dev/null

* REVERSE CHARGE from the switches' channel currents. PSP gives ids as a magnitude, so each leg's
* current takes the sign of its leg less VOUT; forward charge flows while a leg is above VOUT,
* reverse charge while both legs are below it. The net charge at the VOUT pin is printed beside it.
let ich = (2*(v(rfp) gt v(out)) - 1)*@n.xdut.xswpa.xmp.nsg13_hv_pmos[ids] + (2*(v(rfn) gt v(out)) - 1)*@n.xdut.xswpb.xmp.nsg13_hv_pmos[ids]
let fwd = (v(rfp) gt v(out)) or (v(rfn) gt v(out))
let rev = 1 - fwd
let qfch = integ(ich*fwd)
let qrch = integ(ich*rev)
let qfpin = integ(i(vmout)*fwd)
let qrpin = integ(i(vmout)*rev)
meas tran qf1 find qfch at=$&t_start > /dev/null
meas tran qf2 find qfch at=$&t_stop > /dev/null
meas tran qr1 find qrch at=$&t_start > /dev/null
meas tran qr2 find qrch at=$&t_stop > /dev/null
meas tran qfp1 find qfpin at=$&t_start > /dev/null
meas tran qfp2 find qfpin at=$&t_stop > /dev/null
meas tran qrp1 find qrpin at=$&t_start > /dev/null
meas tran qrp2 find qrpin at=$&t_stop > /dev/null
let q_forward = qf2 - qf1
let q_reverse = qr1 - qr2
let q_load = vout_v/r_load/f_carrier*measured

* FIGURES
* A search that did not settle, or switches that did not conduct (forward channel charge under half
* of what the load draws), print figures that fail their rows.
let pce_pct = 100*pload_avg/pin_avg
let vce = vout_v/vin_peak
let ripple_mv = 1000*(vout_max - vout_min)
let qrev_pct = 100*q_reverse/q_forward
let qrev_pin_pct = 100*(qrp1 - qrp2)/(qfp2 - qfp1)
let ibias_ua = 1e6*ia_avg
let idrv_ua = 1e6*id_avg
if q_forward lt q_load/2
  echo "steady: the switches carried $&q_forward C forward against $&q_load C that the load drew"
  let qrev_pct = 100
end
if started lt 1
  echo "steady: the run started with VOUT at $&vout_start V, not at the predicted output $&vout_begin V"
  let search_settled = 0
end
if search_settled lt 1
  echo "steady: the search did not settle within its periods"
  let pce_pct = 0
  let vce = 0
  let qrev_pct = 100
  let ripple_mv = 1000
  let ibias_ua = 1000
end
let pce_ratio = pce_pct/pred_pce
let vce_ratio = vce/pred_vce
let ripple_ratio = ripple_mv/pred_ripple
let ibias_ratio = ibias_ua/pred_ibias
print pce_pct vce qrev_pct qrev_pin_pct ripple_mv ibias_ua idrv_ua vout_v
print pce_ratio vce_ratio ripple_ratio ibias_ratio

* POWER SPLIT as shares of the input power: the load, VDDA, VDDD (drivers and logic together) and
* the rest, which is lost in the switch path. size's VDDD prediction is printed beside it.
let load_pct = 100*pload_avg/pin_avg
let vdda_pct = 100*vout_v*ia_avg/pin_avg
let vddd_pct = 100*vout_v*id_avg/pin_avg
let switch_path_pct = 100 - load_pct - vdda_pct - vddd_pct
let pred_idrv = pred_idrv_ua + pred_vddd_ua
print load_pct vdda_pct vddd_pct switch_path_pct pred_idrv
.endc

.end
