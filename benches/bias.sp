bias: unit current and supply current of the bias cell against VDDA, and its start-up

* BIAS CELL
* VDDA holds its dc value in the ops and follows the ramp in the start-up run.
xb vbn vbp vdda 0 bias
vdda vdda 0 dc {vdd} pwl(0 0 {ramp} {vdd})

* UNIT CURRENT
* A copy of the unit sink (w=2u l=2u on VBN) into 1 V.
xprobe probe_d vbn 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vprobe probe_d 0 1

* START-UP
.param ramp=100n max_step=100p t_stop={ramp+100n}
.csparam ramp={ramp}
.csparam max_step={max_step}
.csparam t_stop={t_stop}

* PREDICTIONS of powrix size at this corner
.csparam pred_bias={pred_bias_ua}

.control
set num_threads=1

* AT VDD
op
let iunit_ua = -i(vprobe) * 1e6
let ibias_ua = -i(vdda) * 1e6
let bias_ratio = ibias_ua / pred_bias
print iunit_ua ibias_ua bias_ratio

* AGAINST VDDA
alter vdda dc = 1.3
op
let iunit_v1p3_ua = -i(vprobe) * 1e6
let ibias_v1p3_ua = -i(vdda) * 1e6
print iunit_v1p3_ua ibias_v1p3_ua

alter vdda dc = 1.6
op
let iunit_v1p6_ua = -i(vprobe) * 1e6
let ibias_v1p6_ua = -i(vdda) * 1e6
print iunit_v1p6_ua ibias_v1p6_ua

alter vdda dc = 2.0
op
let iunit_v2p0_ua = -i(vprobe) * 1e6
let ibias_v2p0_ua = -i(vdda) * 1e6
print iunit_v2p0_ua ibias_v2p0_ua

alter vdda dc = 2.3
op
let iunit_v2p3_ua = -i(vprobe) * 1e6
let ibias_v2p3_ua = -i(vdda) * 1e6
print iunit_v2p3_ua ibias_v2p3_ua

* START-UP
* uic starts every node of the cell at 0 V.
tran $&max_step $&t_stop 0 $&max_step uic
meas tran probe_end find i(vprobe) at=$&t_stop > /dev/null
let iunit_startup_ua = -probe_end * 1e6
print iunit_startup_ua
.endc

.end
