sw: on-resistance of swn and swp, gate charge of swp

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
* The four inverters stand in for the drv cell until drv exists, tapered by three a stage.
* They run from VOUT, as drv runs from VDDD strapped to VOUT.
xq q_vout q_g q_vout 0 swp
vq_vout q_vout 0 {vdd}
vq_in q_in 0 pulse(0 {vdd} {0.5/fc} 20p 20p {0.5/fc-20p} {1/fc})
xd1n q_a q_in 0 0 sg13_hv_nmos w=0.75u l=0.45u ng=1
xd1p q_a q_in q_vout q_vout sg13_hv_pmos w=1.5u l=0.4u ng=1
xd2n q_b q_a 0 0 sg13_hv_nmos w=2.25u l=0.45u ng=1
xd2p q_b q_a q_vout q_vout sg13_hv_pmos w=4.5u l=0.4u ng=1
xd3n q_c q_b 0 0 sg13_hv_nmos w=7u l=0.45u ng=1
xd3p q_c q_b q_vout q_vout sg13_hv_pmos w=14u l=0.4u ng=2
xd4n q_drv q_c 0 0 sg13_hv_nmos w=21u l=0.45u ng=3
xd4p q_drv q_c q_vout q_vout sg13_hv_pmos w=42u l=0.4u ng=6
vq_g q_drv q_g 0

.csparam period={1/fc}

.control
set num_threads=1

op
let ron_n_ohm = 50m / (-i(vn_rfp))
let ron_p_ohm = 50m / i(vp_leg)
print ron_n_ohm ron_p_ohm

* two cycles, the gate rising in the second half of each; the second is measured
let t_stop = 2 * period
tran 1p $&t_stop 0 10p

* tran makes a new current plot, so the window is set again in it
let t_rise = 1.5 * period
let t_stop = 2 * period
* gate current in pA, so that the integral is in pC
let ig_pa = i(vq_g) * 1e12
meas tran qg_p_pc integ ig_pa from=$&t_rise to=$&t_stop
.endc

.end
