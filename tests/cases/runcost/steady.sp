rect144 stand-in, steady bench for the run-cost measurement
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.temp 27
.options method=gear
.include swn.spice
.include swp.spice
.include standin.spice

* OPERATING POINT (tt_27 params)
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

Xdut rfp rfn vout vcap vdda vddd 0 td0 td1 td2 td3 pw0 pw1 pw2 pw3 fon foff rect144
Cfon fon 0 5f
Cfoff foff 0 5f

* Pre-charge of the output to its settled level
.ic v(out)=@VOUT0@

.control
set num_threads=1
save v(sp) v(sn) v(rfp) v(rfn) v(out) v(xdut.ga) v(xdut.gb) i(vinp) i(vinn) i(vmout) i(vsa) i(vsd) v(xdut.q) v(xdut.xdlya.x) v(xdut.pna) @ICHSAVE@
tran @TMAX@ @TSTOP@ @TSTART@ @TMAX@
rusage all

* MEASUREMENTS over whole cycles after settling
let vdiff = v(rfp) - v(rfn)
let pin = v(rfp)*i(vinp) + v(rfn)*i(vinn)
let pload = v(out)*v(out)/2000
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
meas tran idrv_avg avg i(vsd) from=@T1@ to=@T2@
meas tran ga_min min v(xdut.ga) from=@T1@ to=@T2@
meas tran ga_max max v(xdut.ga) from=@T1@ to=@T2@
meas tran gb_min min v(xdut.gb) from=@T1@ to=@T2@

* SECOND COMPUTATIONS
* Input power from the source side: source power less the loss in the series resistance
let psrc = (v(sp) - v(sn))*i(vinp)
let pseries = (i(vinp)*i(vinp) + i(vinn)*i(vinn))*rsrc_ohm/2
meas tran psrc_avg avg psrc from=@T1@ to=@T2@
meas tran pseries_avg avg pseries from=@T1@ to=@T2@
* Load current and the supply currents drawn from the output node, for the charge balance
meas tran iload_avg avg v(out) from=@T1@ to=@T2@

let pce = 100*pload_avg/pin_avg
let vce = vout_avg/vin_peak
let ripple = 1000*(vout_max - vout_min)
* Saving starts at the first settled cycle, so each integral runs over the measured cycles alone
let last = length(qf) - 1
let qfwd = qf[last]
let qrev = -qr[last]
let qrevpct = 100*qrev/qfwd
let qrevch = -100*qrch[last]/qfch[last]
let ibias = 1e6*ibias_avg
let idrv = 1e6*idrv_avg
echo "RESULT pce_pct = $&pce"
echo "RESULT vce = $&vce"
echo "RESULT ripple_mv = $&ripple"
echo "RESULT qrev_pct = $&qrevpct"
echo "RESULT qrev_channel_pct = $&qrevch"
let qfwdpc = 1e12*qfwd/@NMEAS@
echo "RESULT qfwd_pc_per_cycle = $&qfwdpc"
echo "RESULT vout_v = $&vout_avg"
echo "RESULT vin_peak_v = $&vin_peak"
echo "RESULT ibias_ua = $&ibias"
echo "RESULT idrv_ua = $&idrv"
echo "RESULT ga_min_v = $&ga_min"
echo "RESULT ga_max_v = $&ga_max"
echo "RESULT gb_min_v = $&gb_min"

* The pins' input power against the source's, and the net pin charge per cycle against the
* charge that the load and the supplies draw from the output node in a cycle
let pin_balance = pin_avg/(psrc_avg - pseries_avg)
let qnet = (qfwd - qrev)/@NMEAS@
let qdrawn = (iload_avg/rload_ohm + ibias_avg + idrv_avg)/fc_hz
let q_balance = qnet/qdrawn
echo "RESULT pin_balance = $&pin_balance"
echo "RESULT q_balance = $&q_balance"
@WAVES@
.endc
.end
