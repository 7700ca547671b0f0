one dly cell and its bias from an ideal supply at VOUT of ff_m20, the code bits at 2.0 V
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.temp -20
.include dly.spice
.include bias.spice
.include drv.spice
.param vdd=2.137 vbit=2.0 td_code=11 pw_code=0
xd ownn qi q p td3 td2 td1 td0 pw3 pw2 pw1 pw0 vbn vbp vdd_d 0 dly
vdd_d vdd_d 0 {vdd}
vownn ownn 0 {vdd}
vqi qi 0 pwl(0 0 1n 0 1.01n {vdd})
vtd3 td3 0 {vbit*floor(td_code/8)}
vtd2 td2 0 {vbit*(floor(td_code/4) - 2*floor(td_code/8))}
vtd1 td1 0 {vbit*(floor(td_code/2) - 2*floor(td_code/4))}
vtd0 td0 0 {vbit*(td_code - 2*floor(td_code/2))}
vpw3 pw3 0 {vbit*floor(pw_code/8)}
vpw2 pw2 0 {vbit*(floor(pw_code/4) - 2*floor(pw_code/8))}
vpw1 pw1 0 {vbit*(floor(pw_code/2) - 2*floor(pw_code/4))}
vpw0 pw0 0 {vbit*(pw_code - 2*floor(pw_code/2))}
xb vbn vbp vdd_d 0 bias
* The driver and a stand-in for the swp gate load P as in the block
xdrv p g vdd_d 0 drv
cg g 0 300f

.control
set num_threads=1
foreach k 0 4 8 12 15
  alterparam pw_code = $k
  reset
  tran 5p 8n 0 5p
  meas tran pr when v(p)=1.0685 rise=1
  meas tran pf when v(p)=1.0685 fall=1
  meas tran vbp_before find v(vbp) at=0.9n
  meas tran vbp_low min v(vbp) from=1n to=8n
  let tp = (pf - pr)*1e12
  echo "RESULT pw $k tp_ps = $&tp vbp_before_v = $&vbp_before vbp_low_v = $&vbp_low"
end
.endc
.end
