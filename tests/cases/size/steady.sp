rect144 stand-in with sized swn, swp and drv, steady bench at one corner
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@
.temp @TEMP@
.options method=gear
.include swn.spice
.include swp.spice
.include drv.spice
.include standin.spice

* OPERATING POINT
.param fc=144e6 vamp=2.5 rsrc=20 rload=2000
.param tdcode=@TD@ pwcode=@PW@ vbit=2.0
.csparam rsrc_ohm={rsrc} rload_ohm={rload} fc_hz={fc}

* Floating differential source with half the series resistance in each leg
Vsrc sp sn sin(0 {vamp} {fc})
Rsp sp rp {rsrc/2}
Rsn sn rn {rsrc/2}
Rgnd sn 0 1G
Vinp rp rfp 0
Vinn rn rfn 0

* Straps to the output node, so each supply current is measured apart
Vmout vout out 0
Vscap out vcap 0
Vsa out vdda 0
Vsd out vddd 0
Vsdrv out vdrv 0
Rload out 0 {rload}

* Codes as fixed bench-level bits
Vtd0 td0 0 {vbit*(tdcode-2*floor(tdcode/2))}
Vtd1 td1 0 {vbit*(floor(tdcode/2)-2*floor(tdcode/4))}
Vtd2 td2 0 {vbit*(floor(tdcode/4)-2*floor(tdcode/8))}
Vtd3 td3 0 {vbit*floor(tdcode/8)}
Vpw0 pw0 0 {vbit*(pwcode-2*floor(pwcode/2))}
Vpw1 pw1 0 {vbit*(floor(pwcode/2)-2*floor(pwcode/4))}
Vpw2 pw2 0 {vbit*(floor(pwcode/4)-2*floor(pwcode/8))}
Vpw3 pw3 0 {vbit*floor(pwcode/8)}

Xdut rfp rfn vout vcap vdda vddd vdrv 0 td0 td1 td2 td3 pw0 pw1 pw2 pw3 fon foff rect144
Cfon fon 0 5f
Cfoff foff 0 5f

* Pre-charge of the output, given by the runner
.ic v(out)=@VOUT0@

.control
set num_threads=1
save v(sp) v(sn) v(rfp) v(rfn) v(out) v(xdut.ga) v(xdut.gb) i(vinp) i(vinn) i(vmout) i(vsa) i(vsd) i(vsdrv)
save i(v.xdut.vnp) i(v.xdut.vnn) i(v.xdut.vpal) i(v.xdut.vpag) i(v.xdut.vpao) i(v.xdut.vpbl) i(v.xdut.vpbg) i(v.xdut.vpbo)
save @ICHSAVE@
tran @TMAX@ @TSTOP@ @TSTART@ @TMAX@
rusage all

* MEASUREMENTS over whole cycles after settling
let vdiff = v(rfp) - v(rfn)
let pin = v(rfp)*i(vinp) + v(rfn)*i(vinn)
let pload = v(out)*v(out)/rload_ohm
let fwd = (v(rfp) gt v(out)) or (v(rfn) gt v(out))
let rev = 1 - fwd
let qf = integ(i(vmout)*fwd)
let qr = integ(i(vmout)*rev)
let ich = @ICH@
let qfch = integ(ich*fwd)
let qrch = integ(ich*rev)
meas tran pin_avg avg pin from=@T1@ to=@T2@
meas tran pload_avg avg pload from=@T1@ to=@T2@
meas tran vout_avg avg v(out) from=@T1@ to=@T2@
meas tran vout_max max v(out) from=@T1@ to=@T2@
meas tran vout_min min v(out) from=@T1@ to=@T2@
meas tran vin_peak max vdiff from=@T1@ to=@T2@
meas tran ibias_avg avg i(vsa) from=@T1@ to=@T2@
meas tran ilogic_avg avg i(vsd) from=@T1@ to=@T2@
meas tran idrv_avg avg i(vsdrv) from=@T1@ to=@T2@

* SWITCH-PATH LOSS
* Each 0 V source of the stand-in carries the current into a switch terminal, and VSS is at 0 V.
* The loss counts what the cells take from the legs and VOUT. What drv delivers into the swp gates
* is part of the VDRV supply power, so it is printed apart (pgate) and kept out of psw.
let pswn = v(rfp)*i(v.xdut.vnp) + v(rfn)*i(v.xdut.vnn)
let pswp = v(rfp)*i(v.xdut.vpal) + v(rfn)*i(v.xdut.vpbl) + v(out)*(i(v.xdut.vpao) + i(v.xdut.vpbo))
let pgate = v(xdut.ga)*i(v.xdut.vpag) + v(xdut.gb)*i(v.xdut.vpbg)
let psw = pswn + pswp
meas tran pswn_avg avg pswn from=@T1@ to=@T2@
meas tran pswp_avg avg pswp from=@T1@ to=@T2@
meas tran psw_avg avg psw from=@T1@ to=@T2@
meas tran pgate_avg avg pgate from=@T1@ to=@T2@

* DRIFT between the halves of the measured cycles
meas tran vout_first avg v(out) from=@T1@ to=@TH1@
meas tran vout_second avg v(out) from=@TH2@ to=@T2@
let vout_end = v(out)[length(v(out)) - 1]

* SECOND COMPUTATIONS
* Input power from the source side: source power less the loss in the series resistance
let psrc = (v(sp) - v(sn))*i(vinp)
let pseries = (i(vinp)*i(vinp) + i(vinn)*i(vinn))*rsrc_ohm/2
meas tran psrc_avg avg psrc from=@T1@ to=@T2@
meas tran pseries_avg avg pseries from=@T1@ to=@T2@
let psup = v(out)*(i(vsa) + i(vsd) + i(vsdrv))
meas tran psup_avg avg psup from=@T1@ to=@T2@

let pce = 100*pload_avg/pin_avg
let vce = vout_avg/vin_peak
let ripple = 1000*(vout_max - vout_min)
* Saving starts at the first settled cycle, so each integral runs over the measured cycles alone
let last = length(qf) - 1
let qfwd = qf[last]
let qrev = -qr[last]
let qrevpin = 100*qrev/qfwd
let qrevch = -100*qrch[last]/qfch[last]
let qfwdpc = 1e12*qfwd/@NMEAS@
let qfwdchpc = 1e12*qfch[last]/@NMEAS@
let ibias = 1e6*ibias_avg
let ilogic = 1e6*ilogic_avg
let idrv = 1e6*idrv_avg
let pinmw = 1e3*pin_avg
let ploadmw = 1e3*pload_avg
let pswmw = 1e3*psw_avg
let pswnmw = 1e3*pswn_avg
let pswpmw = 1e3*pswp_avg
let pswpct = 100*psw_avg/pin_avg
let pgatemw = 1e3*pgate_avg
let drift = 1000*(vout_second - vout_first)
echo "RESULT pce_pct = $&pce"
echo "RESULT vce = $&vce"
echo "RESULT ripple_mv = $&ripple"
echo "RESULT qrev_pct = $&qrevch"
echo "RESULT qrev_pin_pct = $&qrevpin"
echo "RESULT vout_v = $&vout_avg"
echo "RESULT vin_peak_v = $&vin_peak"
echo "RESULT ibias_ua = $&ibias"
echo "RESULT ilogic_ua = $&ilogic"
echo "RESULT idrv_ua = $&idrv"
echo "RESULT pin_mw = $&pinmw"
echo "RESULT pload_mw = $&ploadmw"
echo "RESULT psw_mw = $&pswmw"
echo "RESULT psw_pct = $&pswpct"
echo "RESULT pswn_mw = $&pswnmw"
echo "RESULT pswp_mw = $&pswpmw"
echo "RESULT pgate_mw = $&pgatemw"
echo "RESULT qfwd_pc_per_cycle = $&qfwdpc"
echo "RESULT qfwd_channel_pc_per_cycle = $&qfwdchpc"
echo "RESULT drift_mv = $&drift"
echo "RESULT vout_end_v = $&vout_end"

* The pins' input power against the source's, and the net pin charge per cycle against the
* charge that the load and the supplies draw from the output node in a cycle
let pin_balance = pin_avg/(psrc_avg - pseries_avg)
let qnet = (qfwd - qrev)/@NMEAS@
let qdrawn = (vout_avg/rload_ohm + ibias_avg + ilogic_avg + idrv_avg)/fc_hz
let q_balance = qnet/qdrawn
* Pin power against the load, the switch path and the three supplies. The remainder is what the
* comparators and flags take from the legs and VOUT and the energy that the decap gains over the
* window (the drift).
let p_balance = pin_avg/(pload_avg + psw_avg + psup_avg)
echo "RESULT pin_balance = $&pin_balance"
echo "RESULT q_balance = $&q_balance"
echo "RESULT p_balance = $&p_balance"

* Leg A and its gate for the edge times
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(rfp) v(out) v(xdut.ga)
.endc
.end
