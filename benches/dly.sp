dly: t_d and t_pw of the delay lines at every code, and the pulse width at the predicted codes

* LATCH AND LINES
* OWNN stays high for the whole run, so that Q falls once when QI rises and is never set again.
xd ownn qi q p td3 td2 td1 td0 pw3 pw2 pw1 pw0 vbn vbp vdd_d 0 dly
vdd_d vdd_d 0 {vdd}
vownn ownn 0 {vdd}
vqi qi 0 pwl(0 0 {t_start} 0 {t_start+edge} {vdd})

* CODES
vtd3 td3 0 {vdd*floor(td_code/8)}
vtd2 td2 0 {vdd*(floor(td_code/4) - 2*floor(td_code/8))}
vtd1 td1 0 {vdd*(floor(td_code/2) - 2*floor(td_code/4))}
vtd0 td0 0 {vdd*(td_code - 2*floor(td_code/2))}
vpw3 pw3 0 {vdd*floor(pw_code/8)}
vpw2 pw2 0 {vdd*(floor(pw_code/4) - 2*floor(pw_code/8))}
vpw1 pw1 0 {vdd*(floor(pw_code/2) - 2*floor(pw_code/4))}
vpw0 pw0 0 {vdd*(pw_code - 2*floor(pw_code/2))}

* BIAS
xb vbn vbp vdd_d 0 bias

* DRIVER
* The 100 fF on G stands in for the gate of the switch.
xdrv p g gb vdd_d 0 drv
cg g 0 100f

* TIMING
* The wait for the pulse lasts one carrier period, or twice the predicted t_d plus t_pw where that
* is longer, so that a pulse left undecided can never pass a bound on tp_ratio.
.param td_code=0 pw_code=0
.param edge=10p max_step=5p t_start=1n
.param window={max(1/fc, 2*(pred_td_ps+pred_tp_ps)*1p)} t_stop={t_start+window}
.csparam half={vdd/2}
.csparam edge={edge}
.csparam max_step={max_step}
.csparam window={window}
.csparam t_start={t_start}
.csparam t_stop={t_stop}

* PREDICTIONS of powrix size at this corner
.csparam pred_td={pred_td_code}
.csparam pred_pw={pred_pw_code}
.csparam pred_tp={pred_tp_ps}

.control
set num_threads=1

* PREDICTED CODES
let bad_code = 0
if (pred_td ne floor(pred_td)) or (pred_td lt 0) or (pred_td gt 15)
  let bad_code = 1
end
if (pred_pw ne floor(pred_pw)) or (pred_pw lt 0) or (pred_pw gt 15)
  let bad_code = 1
end
if bad_code
  echo "dly: pred_td_code or pred_pw_code is not a code from 0 to 15"
  quit 1
end

* The figures of every run are kept in the const plot, which outlives the plots of the runs.
setplot const
let td_all = vector(17)
let tp_all = vector(17)
let undecided = 0

* CODES 0 TO 15, THEN THE PREDICTED CODES
* Run 16 sets TD to pred_td_code and PW to pred_pw_code. Helper measures write to /dev/null, so
* that the log holds figures alone as name = value.
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  if $k lt 16
    alterparam td_code = $k
    alterparam pw_code = $k
  else
    alterparam td_code = $&pred_td
    alterparam pw_code = $&pred_pw
  end
  reset
  tran $&max_step $&t_stop 0 $&max_step

  * A crossing is measured only where P starts low and passes vdd/2 within the window.
  * Otherwise t_d or t_pw reads the window plus one step.
  let td_now = window + max_step
  let tp_now = window + max_step
  meas tran p_before find v(p) at=$&t_start > /dev/null
  let p_highest = vecmax(v(p) * (time ge t_start))
  if (p_before lt half) and (p_highest gt half)
    meas tran p_rise when v(p)=$&half rise=1 td=$&t_start > /dev/null
    let td_now = p_rise - t_start - edge / 2
    let p_lowest = vecmin(v(p) + (time le p_rise) * 100)
    if p_lowest lt half
      meas tran p_fall when v(p)=$&half fall=1 td=$&p_rise > /dev/null
      let tp_now = p_fall - p_rise
    end
  end
  let const.td_all[$k] = td_now
  let const.tp_all[$k] = tp_now

  if $k lt 16
    let td_code{$k}_ps = td_now * 1e12
    let tp_code{$k}_ps = tp_now * 1e12
    print td_code{$k}_ps tp_code{$k}_ps
    if td_now gt window
      echo "td_code{$k}_ps: P did not rise within the window, not decided"
    end
    if tp_now gt window
      echo "tp_code{$k}_ps: P did not fall within the window, not decided"
    end
    if (td_now gt window) or (tp_now gt window)
      let const.undecided = const.undecided + 1
    end
  else
    let tp_ps = tp_now * 1e12
    let tp_ratio = tp_ps / pred_tp
    print tp_ps tp_ratio
    if tp_now gt window
      echo "tp_ps: P did not fall within the window, not decided"
    end
  end
end

* STEPS AND RANGES
* They are left out when a code was not decided, because a step taken from the window could pass
* a bound.
setplot const
if undecided gt 0
  echo "dly: a code was not decided, so the steps, ranges and monotonic flags are left out"
  quit 1
end
let td_steps = td_all[1,15] - td_all[0,14]
let tp_steps = tp_all[1,15] - tp_all[0,14]
let td_step_max_ps = vecmax(td_steps) * 1e12
let td_step_min_ps = vecmin(td_steps) * 1e12
let tp_step_max_ps = vecmax(tp_steps) * 1e12
let tp_step_min_ps = vecmin(tp_steps) * 1e12
let td_range_ps = (td_all[15] - td_all[0]) * 1e12
let tp_range_ps = (tp_all[15] - tp_all[0]) * 1e12
let td_monotonic = vecmin(td_steps) gt 0
let tp_monotonic = vecmin(tp_steps) gt 0
print td_step_max_ps td_step_min_ps tp_step_max_ps tp_step_min_ps
print td_range_ps tp_range_ps td_monotonic tp_monotonic
.endc

.end
