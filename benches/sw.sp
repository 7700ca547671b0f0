sw: on-resistance of swn and swp, gate charge of swp through drv, each against its prediction

* RON OF ONE SWN DEVICE
* MNP conducts with its gate (RFN) at vdd; MNN is off, its gate being RFP at 50 mV.
xn n_rfp n_rfn 0 swn
vn_rfn n_rfn 0 {vdd}
vn_rfp n_rfp 0 50m

* RON OF SWP
xp p_leg 0 p_vout 0 swp
vp_vout p_vout 0 {vdd}
vp_leg p_leg 0 {vdd-50m}

* GATE CHARGE OF SWP
* drv runs from VOUT, as it runs from VDDD strapped to VOUT in the block. Its input is high
* while the switch is on, so the gate rises in the second half of each cycle.
xq q_vout q_g q_vout 0 swp
vq_vout q_vout 0 {vdd}
vq_in q_in 0 pulse({vdd} 0 {0.5/fc} 20p 20p {0.5/fc-20p} {1/fc})
xqd q_in q_drv q_gb q_vout 0 drv
vq_g q_drv q_g 0

* PREDICTIONS of powrix size at this corner
.csparam period={1/fc}
.csparam pred_ron_n={pred_ron_n_ohm}
.csparam pred_ron_p={pred_ron_p_ohm}
.csparam pred_qg_p={pred_qg_p_pc}

.control
set num_threads=1

op
let ron_n_ohm = 50m / (-i(vn_rfp))
let ron_p_ohm = 50m / i(vp_leg)
let ron_n_ratio = ron_n_ohm / pred_ron_n
let ron_p_ratio = ron_p_ohm / pred_ron_p
print ron_n_ohm ron_p_ohm ron_n_ratio ron_p_ratio

* two cycles, the gate rising in the second half of each; the second is measured
let t_stop = 2 * period
tran 1p $&t_stop 0 10p

* tran makes a new current plot, so the window is set again in it
let t_rise = 1.5 * period
let t_stop = 2 * period
* gate current in pA, so that the integral is in pC
let ig_pa = i(vq_g) * 1e12
meas tran qg_p_pc integ ig_pa from=$&t_rise to=$&t_stop
let qg_p_ratio = qg_p_pc / pred_qg_p
print qg_p_ratio
.endc

.end
