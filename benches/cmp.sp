cmp: trip point, delay against overdrive and quiescent current of the comparator

* COMPARATOR
xc leg outn vbn c_vdda 0 cmp
vc_vdda c_vdda 0 {vdd}
vleg leg 0 pwl(0 {trip-0.3} {t_rise_step} {trip-0.3} {t_rise_step+edge} {trip+od_mv*1m}
+ {t_rise_end} {trip+od_mv*1m} {t_rise_end+edge} {trip+0.3}
+ {t_fall_step} {trip+0.3} {t_fall_step+edge} {trip-od_mv*1m})

* BIAS AND LOAD
* The bias cell and the load run from a source of their own, so that vc_vdda carries the current
* of the comparator alone.
xb vbn vbp a_vdd 0 bias
va_vdd a_vdd 0 {vdd}
* OUTN drives one input of a NAND as in the latch of dly, the other input being held high.
xlp1 nand_out outn a_vdd a_vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
xlp2 nand_out a_vdd a_vdd a_vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 m=1
xln1 nand_out outn nand_mid 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1
xln2 nand_mid a_vdd 0 0 sg13_hv_nmos w=1.2u l=0.45u ng=1 m=1

* STEPS OF LEG
* The wait for a decision lasts one carrier period, or twice the predicted delay where that is
* longer, so that a step left undecided can never pass a bound on delay_ratio.
.param trip={vdd} od_mv=100
.param edge=10p max_step=2p settle=1n window={max(1/fc, 2*pred_cmp_delay_ps*1p)}
.param t_rise_step={settle} t_rise_end={t_rise_step+window}
.param t_fall_step={t_rise_end+settle} t_stop={t_fall_step+window}
.csparam supply={vdd}
.csparam half={vdd/2}
.csparam edge={edge}
.csparam max_step={max_step}
.csparam window={window}
.csparam t_rise_step={t_rise_step}
.csparam t_rise_end={t_rise_end}
.csparam t_fall_step={t_fall_step}
.csparam t_stop={t_stop}

* PREDICTIONS of powrix size at this corner
.csparam pred_od={pred_cmp_od_mv}
.csparam pred_delay={pred_cmp_delay_ps}

.control
set num_threads=1

* TRIP POINT
* Helper measures write to /dev/null, so that the log holds figures alone as name = value.
let sweep_low = supply - 0.6
let sweep_high = supply + 0.3
dc vleg $&sweep_low $&sweep_high 1m
let sweep_start = v(outn)[0]
let sweep_end = v(outn)[length(v(outn)) - 1]
if (sweep_start gt half) and (sweep_end lt half)
  meas dc trip when v(outn)=$&half fall=1 > /dev/null
else
  echo "cmp: OUTN does not fall through vdd/2 in the sweep of LEG, so there is no trip point"
  quit 1
end
let trip_mv = (trip - supply) * 1e3
print trip_mv
alterparam trip = $&trip

* DELAY AGAINST OVERDRIVE
* A crossing is measured only where OUTN starts on its side of vdd/2 and passes it within the
* window. Otherwise the delay reads the window plus one step.
foreach od 10 30 100 300
  alterparam od_mv = $od
  reset
  tran $&max_step $&t_stop 0 $&max_step
  meas tran before_rise find v(outn) at=$&t_rise_step > /dev/null
  meas tran before_fall find v(outn) at=$&t_fall_step > /dev/null
  let lowest = vecmin(v(outn) + (1 - (time ge t_rise_step) * (time le t_rise_end)) * 100)
  let highest = vecmax(v(outn) * (time ge t_fall_step))

  if (before_rise gt half) and (lowest lt half)
    meas tran cross_rise when v(outn)=$&half fall=1 td=$&t_rise_step > /dev/null
    let delay_od{$od}_rise_ps = (cross_rise - t_rise_step - edge / 2) * 1e12
  else
    let delay_od{$od}_rise_ps = (window + max_step) * 1e12
    echo "delay_od{$od}_rise_ps: OUTN did not fall within the window, not decided"
  end

  if (before_fall lt half) and (highest gt half)
    meas tran cross_fall when v(outn)=$&half rise=1 td=$&t_fall_step > /dev/null
    let delay_od{$od}_fall_ps = (cross_fall - t_fall_step - edge / 2) * 1e12
  else
    let delay_od{$od}_fall_ps = (window + max_step) * 1e12
    echo "delay_od{$od}_fall_ps: OUTN did not rise within the window, not decided"
  end

  print delay_od{$od}_rise_ps delay_od{$od}_fall_ps
end

* AT THE DESIGN OVERDRIVE
alterparam od_mv = $&pred_od
reset
tran $&max_step $&t_stop 0 $&max_step
meas tran before_rise find v(outn) at=$&t_rise_step > /dev/null
let lowest = vecmin(v(outn) + (1 - (time ge t_rise_step) * (time le t_rise_end)) * 100)
if (before_rise gt half) and (lowest lt half)
  meas tran cross_rise when v(outn)=$&half fall=1 td=$&t_rise_step > /dev/null
  let delay_ps = (cross_rise - t_rise_step - edge / 2) * 1e12
else
  let delay_ps = (window + max_step) * 1e12
  echo "delay_ps: OUTN did not fall within the window, not decided"
end
let delay_ratio = delay_ps / pred_delay
print delay_ps delay_ratio

* QUIESCENT CURRENT
meas tran vdda_mean avg i(vc_vdda) from=0 to=$&t_rise_step > /dev/null
let iq_ua = -vdda_mean * 1e6
print iq_ua
.endc

.end
