flag: decision edges of FON and FOFF against the swp gate's edges, unloaded and with cload on the pins, VDDA current and kickback

* DRIVE
* The flag is clocked from GB, the input of drv's last stage, so the bench drives one swp gate
* through drv as the block does, and each edge is taken at the midpoint of the gate's swing. P has
* smooth edges (tanh, about 90 ps from 10 to 90 %), because a corner of a piecewise-linear source
* at the latch's decision made ngspice's step collapse in trial runs.
.param mode=0 dt_on=0 dt_off=0 cload=0
.param slope=1.2e9 t_prev=0.8n t_rest=2.9n t_on=5.4n t_off=6.7n t_end=9.7n lead=0.35n tau=40p
.param p_rise={mode == 0 ? t_on + dt_on - lead : 0.4/fc}
.param p_fall={mode == 0 ? t_off + dt_off - lead : 0.6/fc}
Bp p 0 v = vdd*((mode == 0 ? 0.5*(1 + tanh((t_prev - lead - time)/tau)) : 0)
+ + 0.5*(1 + tanh((time - p_rise)/tau)) - 0.5*(1 + tanh((time - p_fall)/tau))
+ + (mode == 0 ? 0 : 0.5*(1 + tanh((time - p_rise - 1/fc)/tau)) - 0.5*(1 + tanh((time - p_fall - 1/fc)/tau))
+ + 0.5*(1 + tanh((time - p_rise - 2/fc)/tau)) - 0.5*(1 + tanh((time - p_fall - 2/fc)/tau))
+ + 0.5*(1 + tanh((time - p_rise - 3/fc)/tau)) - 0.5*(1 + tanh((time - p_fall - 3/fc)/tau))))
xd p g gb vddd 0 drv
Xf leg vout gb fon foff vdda 0 flag
cfon fon 0 {cload}
cfoff foff 0 {cload}
Vdda vdda 0 {vdd}
Vvout vout 0 {vdd}
Vddd vddd 0 {vdd}

* The switch's drain follows LEG in the edge search, so that its gate sees the drain's swing as in
* the block, but from a source of its own, so that no channel current reaches LEG, VOUT or VDDA.
* In modes 1 and 2 it sits at VOUT's level and the switch is a gate load only.
Bsw_leg sw_leg 0 v = mode == 0 ? v(leg) : vdd
xs sw_leg g sw_out 0 swp
Vsw sw_out 0 {vdd}

* LEG
* In the edge search LEG runs through one cycle of the leg at 1.2 V/ns, its slope at VOUT in the
* block at tt_27. It falls through VOUT just
* after G rises near t_prev, rests at 0 V, rises through VOUT at t_on and falls through it again
* at t_off, and G falls dt_on after P's rise and rises dt_off after P's fall. The latches' inner
* nodes keep charge from the leg's swing, so the decisions are only taken after a whole cycle. In
* mode 1 the leg is a half-sine of 2.35 V and P is high for a fifth of each cycle around its peak;
* in mode 2 LEG is held 20 mV above VOUT, as while the switch conducts.
Bleg leg 0 v = mode == 0 ? max(0, min(vdd + 0.3, time < t_rest ? vdd - slope*(time - t_prev - 50p)
+ : min(vdd + slope*(time - t_on), vdd - slope*(time - t_off))))
+ : (mode == 1 ? max(0, 2.35*sin(2*pi*fc*time)) : vdd + 20m)

.csparam vdd={vdd}
.csparam fc={fc}
.csparam t_on={t_on}
.csparam t_off={t_off}
.csparam t_end={t_end}

.control
set num_threads=1

* EDGE SEARCH
* Both flags are searched in the same runs, each with its own shift of P's edge. A first run at
* no shift gives drv's delay at each edge, and the search spans 300 ps either side of the shift
* that puts the gate's midpoint on the leg's crossing. A pin counts as raised when it passes vdd/2
* at any time after its gate edge, as the controller reads it: a latch's reset pulls its pin low
* and does not raise it. FON is right high when the gate fell before the crossing, FOFF when it
* rose after it. The search runs unloaded and then with cload_ff on both pins.
let half = vdd / 2
let on_from = t_on - 1.5n
let off_from = t_off - 1.5n
let cload_ff = 20
let pass = 0
repeat 2
  let c = pass * cload_ff * 1e-15
  alterparam cload = $&c
  alterparam dt_on = 0
  alterparam dt_off = 0
  reset
  tran 1p $&t_end 0 2p
  meas tran g_fall when v(g)=$&half fall=1 from=$&on_from
  meas tran g_rise when v(g)=$&half rise=1 from=$&off_from
  let on_center = t_on - g_fall
  let off_center = t_off - g_rise
  set centers = ( $&on_center $&off_center )
  destroy all
  let on_lo = $centers[1] - 300p
  let on_hi = $centers[1] + 300p
  let off_lo = $centers[2] - 300p
  let off_hi = $centers[2] + 300p
  let on_lo_at = 0
  let on_hi_at = 0
  let off_lo_at = 0
  let off_hi_at = 0

  repeat 9
    let on_dt = (on_lo + on_hi) / 2
    let off_dt = (off_lo + off_hi) / 2
    alterparam dt_on = $&on_dt
    alterparam dt_off = $&off_dt
    reset
    tran 1p $&t_end 0 2p
    meas tran g_fall when v(g)=$&half fall=1 from=$&on_from
    meas tran g_rise when v(g)=$&half rise=1 from=$&off_from
    let on_high = vecmax((time ge g_fall) * (v(fon) gt half))
    let off_high = vecmax((time ge g_rise) * (v(foff) gt half))
    let on_at = g_fall - t_on
    let off_at = g_rise - t_off

    * each run's plot is dropped, so its figures are carried over in shell variables
    set decisions = ( $&on_high $&off_high $&on_at $&off_at )
    destroy all
    if $decisions[1] gt 0.5
      let on_lo = on_dt
      let on_lo_at = $decisions[3]
    else
      let on_hi = on_dt
      let on_hi_at = $decisions[3]
    end
    if $decisions[2] gt 0.5
      let off_hi = off_dt
      let off_hi_at = $decisions[4]
    else
      let off_lo = off_dt
      let off_lo_at = $decisions[4]
    end
  end

  * The decision changes where the gate's midpoint lies lag before the crossing
  if pass eq 0
    let fon_lag_ps = -(on_lo_at + on_hi_at) / 2 * 1e12
    let foff_lag_ps = -(off_lo_at + off_hi_at) / 2 * 1e12
  else
    let fon_lag_load_ps = -(on_lo_at + on_hi_at) / 2 * 1e12
    let foff_lag_load_ps = -(off_lo_at + off_hi_at) / 2 * 1e12
  end
  let pass = pass + 1
end

let fon_load_shift_ps = fon_lag_load_ps - fon_lag_ps
let foff_load_shift_ps = foff_lag_load_ps - foff_lag_ps
print fon_lag_ps foff_lag_ps fon_lag_load_ps foff_lag_load_ps fon_load_shift_ps foff_load_shift_ps cload_ff

* VDDA CURRENT
* three whole cycles after the first, pins unloaded
alterparam mode = 1
alterparam cload = 0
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
