rect144 power path with its control at fixed codes, one corner: edge times of leg A
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.lib cornerCAP.lib @CAP@
.temp @TEMP@
.options method=gear
.include swn.spice
.include swp.spice
.include drv.spice
.include bias.spice
.include cmp.spice
.include dly.spice

* OPERATING POINT
.param fc=144e6 vamp=2.5 rsrc=20 rload=2000
.param td=@TD@ pw=@PW@
Vsrc sp sn sin(0 {vamp} {fc})
Rsp sp rfp {rsrc/2}
Rsn sn rfn {rsrc/2}
Rgnd sn 0 1G
Rload out 0 {rload}
* The block's 100 pF decap, ahead of its own cell
Xdecap out 0 cap_cmim w=200u l=200u m=1

* POWER PATH AND CONTROL, both legs at the same codes
Xswn rfp rfn 0 swn
XswpA rfp ga out 0 swp
XswpB rfn gb out 0 swp
Xbias vbn vbp out 0 bias
XcmpA rfp ona vbn out 0 cmp
XcmpB rfn onb vbn out 0 cmp
XdlyA ona qb qa pa t3 t2 t1 t0 w3 w2 w1 w0 vbn vbp out 0 dly
XdlyB onb qa qb pb t3 t2 t1 t0 w3 w2 w1 w0 vbn vbp out 0 dly
XdrvA pa ga gba out 0 drv
XdrvB pb gb gbb out 0 drv
Vt3 t3 0 {2*floor(td/8)}
Vt2 t2 0 {2*(floor(td/4)-2*floor(td/8))}
Vt1 t1 0 {2*(floor(td/2)-2*floor(td/4))}
Vt0 t0 0 {2*(td-2*floor(td/2))}
Vw3 w3 0 {2*floor(pw/8)}
Vw2 w2 0 {2*(floor(pw/4)-2*floor(pw/8))}
Vw1 w1 0 {2*(floor(pw/2)-2*floor(pw/4))}
Vw0 w0 0 {2*(pw-2*floor(pw/2))}
.ic v(out)=2.1

.control
set num_threads=1
tran 20p 160n 130n 20p

* EDGES of leg A in one whole cycle near the end: leg B's crossing of VOUT starts leg A's
* timing, which turns swp A on at leg A's crossing and off at its fall below VOUT
meas tran vout avg v(out) from=130n to=160n
let dva = v(rfp) - v(out)
let dvb = v(rfn) - v(out)
let half = v(out)/2
meas tran t_b when dvb=0 rise=1 from=146n
meas tran t_decide when v(onb)=half fall=1 from=$&t_b
meas tran t_q when v(qa)=half fall=1 from=$&t_b
meas tran t_pulse when v(pa)=half rise=1 from=$&t_b
meas tran t_on when v(ga)=half fall=1 from=$&t_b
meas tran t_up when dva=0 rise=1 from=$&t_b
meas tran t_pulse_end when v(pa)=half fall=1 from=$&t_pulse
meas tran t_off when v(ga)=half rise=1 from=$&t_on
meas tran t_down when dva=0 fall=1 from=$&t_up
let on_ps = (t_on - t_up)*1e12
let off_ps = (t_off - t_down)*1e12
let decide_ps = (t_decide - t_b)*1e12
let latch_ps = (t_q - t_decide)*1e12
let line_ps = (t_pulse - t_q)*1e12
let drive_on_ps = (t_on - t_pulse)*1e12
let drive_off_ps = (t_off - t_pulse_end)*1e12
let pulse_ps = (t_pulse_end - t_pulse)*1e12
echo "RESULT vout_v = $&vout"
echo "RESULT on_late_ps = $&on_ps"
echo "RESULT off_late_ps = $&off_ps"
echo "RESULT decide_ps = $&decide_ps"
echo "RESULT latch_ps = $&latch_ps"
echo "RESULT line_ps = $&line_ps"
echo "RESULT pulse_ps = $&pulse_ps"
echo "RESULT drive_on_ps = $&drive_on_ps"
echo "RESULT drive_off_ps = $&drive_off_ps"
.endc
.end
