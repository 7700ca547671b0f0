flag: decision edges and windows of FON and FOFF, VDDA current and kickback

* EDGE SEARCH (mode 0)
* LEG runs through one cycle of the leg at 1 V/ns. It falls through VOUT just after G rises at
* t_prev, rests at 0 V, rises through VOUT at t_on and falls through it again at t_off. G falls
* dt_on after the rising crossing and rises dt_off after the falling one, each dt taken at the
* midpoint of the edge. The latches' inner nodes keep charge from the leg's swing, so the decisions
* are only taken after a whole cycle.
* CYCLES AT FC (modes 1 and 2)
* G is low for 20 % of each cycle, centred on the peak of a half-sine leg of 2.35 V. In mode 2 LEG
* is held 20 mV above VOUT, as while the switch conducts.
.param mode=0 dt_on=0 dt_off=0
.param slope=1e9 t_prev=0.4n t_rest=2.9n t_on=5.4n t_off=7.4n
.param edge_high={mode == 0 ? vdd : 0}
.param clock_high={mode == 0 ? 0 : vdd}

Xf leg vout g fon foff vdda 0 flag
Vdda vdda 0 {vdd}
Vvout vout 0 {vdd}
Vg g g_clock pwl(0 0 {t_prev - 40p} 0 {t_prev + 40p} {edge_high} {t_on + dt_on - 40p} {edge_high}
+ {t_on + dt_on + 40p} 0 {t_off + dt_off - 40p} 0 {t_off + dt_off + 40p} {edge_high})
Vg_clock g_clock 0 pulse({clock_high} 0 {0.15/fc - 40p} 80p 80p {0.2/fc - 80p} {1/fc})
Bleg leg 0 v = mode == 0 ? max(0, min(vdd + 0.3, time < t_rest ? vdd - slope*(time - t_prev - 50p)
+ : min(vdd + slope*(time - t_on), vdd - slope*(time - t_off))))
+ : (mode == 1 ? max(0, 2.35*sin(2*pi*fc*time)) : vdd + 20m)

.csparam vdd={vdd}
.csparam fc={fc}
.csparam t_on={t_on}
.csparam t_off={t_off}

.control
set num_threads=1

* BISECTION
* Both flags are searched in the same runs, each with its own dt. Stage 0 finds the right
* decision nearest to dt = 0 from below, stage 1 from above, and stage 2 the dt where the decision
* changes. A flag decides low when it falls under vdd/4 within 1 ns of its edge, because the flag
* that stays high dips to about vdd/2 while the latch resolves. FON is right low for dt < 0 and
* FOFF for dt > 0.
let span = 200p
let vlow = vdd / 4
let on_lo = -span
let on_hi = 0
let off_lo = -span
let off_hi = 0
let stage = 0

repeat 3
  repeat 9
    let on_dt = (on_lo + on_hi) / 2
    let off_dt = (off_lo + off_hi) / 2
    alterparam dt_on = $&on_dt
    alterparam dt_off = $&off_dt
    reset
    tran 1p 8.7n 0 2p

    let on_t = t_on + on_dt
    let off_t = t_off + off_dt
    let on_low = vecmax((time ge on_t) * (time le on_t + 1n) * (v(fon) lt vlow))
    let off_low = vecmax((time ge off_t) * (time le off_t + 1n) * (v(foff) lt vlow))

    * each run's plot is dropped, so the two decisions are carried over in shell variables
    set decisions = ( $&on_low $&off_low )
    destroy all
    let on_low = $decisions[1]
    let off_low = $decisions[2]
    let on_right = on_low eq (on_dt lt 0)
    let off_right = off_low eq (off_dt gt 0)

    if stage eq 0
      let on_lo = on_right ? on_dt : on_lo
      let on_hi = on_right ? on_hi : on_dt
      let off_lo = off_right ? off_dt : off_lo
      let off_hi = off_right ? off_hi : off_dt
    end
    if stage eq 1
      let on_lo = on_right ? on_lo : on_dt
      let on_hi = on_right ? on_dt : on_hi
      let off_lo = off_right ? off_lo : off_dt
      let off_hi = off_right ? off_dt : off_hi
    end
    if stage eq 2
      let on_lo = on_low ? on_dt : on_lo
      let on_hi = on_low ? on_hi : on_dt
      let off_lo = off_low ? off_lo : off_dt
      let off_hi = off_low ? off_dt : off_hi
    end
  end

  if stage eq 0
    let on_below = on_lo
    let off_below = off_lo
    let on_lo = 0
    let on_hi = span
    let off_lo = 0
    let off_hi = span
  end
  if stage eq 1
    let on_above = on_hi
    let off_above = off_hi
    let on_lo = -span
    let on_hi = span
    let off_lo = -span
    let off_hi = span
  end
  let stage = stage + 1
end

let fon_edge_ps = (on_lo + on_hi) / 2 * 1e12
let foff_edge_ps = (off_lo + off_hi) / 2 * 1e12
let fon_window_ps = (on_above - on_below) * 1e12
let foff_window_ps = (off_above - off_below) * 1e12
print fon_edge_ps foff_edge_ps fon_window_ps foff_window_ps

* VDDA CURRENT
* three whole cycles after the first
alterparam mode = 1
reset
let t_stop = 4 / fc
tran 1p $&t_stop 0 5p
let t_begin = 1 / fc
let t_stop = 4 / fc
let vdda_ua = -i(vdda) * 1e6
meas tran iq_vdda_ua avg vdda_ua from=$&t_begin to=$&t_stop

* KICKBACK
* The charge that the latches push into a pin and draw back within the last cycle, half the
* integral of the pin current's magnitude, in fC.
alterparam mode = 2
reset
tran 1p $&t_stop 0 5p
let t_begin = 3 / fc
let t_stop = 4 / fc
let leg_fc = 0.5e15 * abs(i(bleg))
let vout_fc = 0.5e15 * abs(i(vvout))
meas tran kick_leg_fc integ leg_fc from=$&t_begin to=$&t_stop
meas tran kick_vout_fc integ vout_fc from=$&t_begin to=$&t_stop
.endc

.end
