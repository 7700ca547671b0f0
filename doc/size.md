# Sizing the power path

`powrix size rect144` chooses the width of the two swn devices, the width of each swp and the
driver chain (drv) that turns a swp gate. It reads the corners and the operating point of the CI
set from the locked limits file (tt_27, ss_85, ff_m20, each with fc, vamp, rsrc and rload), the
device tables of each corner's process and temperature, and the choices and budgets of
`specs/rect144.toml`. It models one settled carrier cycle at each corner, searches the width
ranges of the spec, and writes `build/rect144/sized.json` with the predictions at each corner,
`build/rect144/predicted.spice` for the benches and `build/rect144/size_points.csv` with every
point it searched.

The switches are modelled from tables of their own geometry (`powrix tables --finger-um 20`, 10
fingers of 20 um), and the driver from the committed tables of 1 um fingers. Ron*W of a 20 um
finger is 11 % above that of 1 um fingers for the PMOS and 7 % below it for the NMOS, so the
1 um tables misjudged both switches. Note that the kit's corner library states a model validity
range of W = 0.30 to 10 um, and the switch fingers (20 um, as chosen for the gate resistance in
`doc/runcost.md`) lie outside it.

## The model

The block is modelled as the legs see it. While leg A is above VOUT, the differential source
(open-circuit peak vamp, rsrc in series) drives a current through swp A into VOUT and back
through the swn device whose gate is leg A. The other half cycle is the same with the legs
exchanged, so one half cycle is computed and counted twice. The half cycle is cut into 720 angle
steps (4.8 ps each), and at each step the current follows from the open-circuit voltage, VOUT and
the three resistances in the loop.

| term | how it is computed |
|---|---|
| Ron of swp | Ron*W of the table at |VDS| = 50 mV and the gate drive of the moment, over W; the gate drive is VOUT less the gate voltage, since drv runs from VDDD strapped to VOUT |
| Ron of swn | the same, at a gate drive equal to the pin voltage of the step before, since the conducting device's gate is the high leg |
| gate edges of swp | a straight ramp centred on the edge, with a 10 to 90 % time of 2.2 R C, where R = 3/4 VOUT / Isat of the last stage's pull-down (falling) or pull-up (rising), Isat at |VGS| = |VDS| = VOUT, and C is the swp gate charge and the last stage's drain junctions over VOUT |
| edge placement | the gate edges sit `model.turn_on_late_ns` (+0.04 ns) and `model.turn_off_late_ns` (-0.04 ns) from the crossings of the open-circuit leg voltage with VOUT; the search of the flags settles with the turn-on just late and the turn-off just early, within the 0.08 ns code step |
| off path | with its gate at VOUT, swp conducts from the leg to VOUT once the leg is more than a drop above VOUT (the drain-to-well diode, and the channel, which turns on as the leg becomes its source); the drop is 0.707 V at 27 degC, from a one-device run at 2 mA, and falls by 0.42 mV/K |
| swp gate charge | the trapezoid of the table's Cgg/W over |VGS| from 0 to VOUT at |VDS| = 50 mV, times W, drawn from VOUT once a cycle as the gate rises |
| drv charge | each node of the chain charged once a cycle: the next stage's gates (the same integral) and every stage's drain junctions (the table's cjd/W at VGS = 0, integrated over the swept VDS from 0 to VOUT), half at each edge |
| control | the VDDA and VDDD currents of the sized control, drawn from VOUT; the first search takes the budget's currents, the control is sized at its operating points, and the search runs again with the control's currents (`doc/control.md`) |
| output | VOUT is the highest voltage at which the net charge of a half cycle meets the load, the control and the drive; the ripple is the largest swing of the charge on `model.decap_pf` over a half cycle, with the drive's charge taken at its edges |

PCE is the load power over the input power at the pins, which is the integral of the pin voltage
times the current. VCE is VOUT over the largest pin voltage of the half cycle. qrev is the charge
that flows back from VOUT over the forward charge. The loss terms are the energy in the swp
channel, in swn and in the off path over the cycle, and VOUT times each current drawn from the
output. The timing term is the PCE that the same sizes reach with both edges on the crossings, less
the PCE with the settled edge error.

The driver chain has an odd number of inverters, so that a high pulse pulls the gate low and turns
swp on. Its first stage is `drv.first_nmos_w_um` (0.5 um, with 2.5 times that of PMOS), and every
stage is one taper wider than the one before, the taper being the one that makes the last stage
drive the swp gate at the same ratio. Size tries each stage count of `drv.stages` and keeps those
whose taper is at least 4. The chain is designed once, at the typical corner's vdd.

### What the model leaves out

- Crowbar current of the driver stages while both devices of an inverter conduct.
- The capacitance of the legs (swn drains and gates, swp drains, wiring), whose charge the source
  exchanges with the pins at no net power, except where a clamp drops it.
- The drain junction of swp as a charge store on the leg after an early turn-off.
- Body effect and the drop across the NMOS at the low leg, beyond its Ron.

## The search

The widths are searched in steps of `switch.w_step_um` over `switch.nmos_w_um` and
`switch.pmos_w_um`, with each stage count of `drv.stages`. A point is kept when VCE is at least
`model.vce_min` (0.87) at every CI corner, which is the bound that the review of the revised plan
asked for (finding V1), since a pure loss balance picks a swp that fails VCE at ss_85. Among the
points kept, size takes the best PCE at the worst corner, and then the narrowest point (swn and
swp widths together, then fewer stages) whose worst-corner PCE lies within
`model.pce_tolerance_pts` (0.1 points) of the best. PCE keeps rising slowly with swn, whose gate
the legs drive at no cost in the model, so without the tolerance the widest swn of the range would
always win. Where the best point lies at an end of a width range, size says so in a note.

Each point is a settled cycle at three corners. The search of 819 points takes about 1.5 s on 8
cores (8 CPU-s).

## The chosen point

The figures below come from `powrix size rect144` at commit 4b23da8 (819 points, about 1.5 s on 8
cores), with the budget's control currents. The netlists of the stand-in comparison were emitted
at commit 1d6dc2c, whose choice is the same. Since the control is sized, the second search runs with
its currents (19.7 to 20.9 uA of VDDA and 29.4 to 33.4 uA of VDDD against the budget's 40 and 30 uA)
and picks swn of 2 x 360 um, with the same swp and drv, at commit 5d1c524. Its predictions there
are PCE 71.54 / 70.40 / 72.14 % and VCE 0.8951 / 0.8709 / 0.9140 at tt_27 / ss_85 / ff_m20.

| cell | devices |
|---|---|
| swn | 2 x sg13_hv_nmos 380 / 0.45 um in 19 fingers of 20 um |
| swp | sg13_hv_pmos 190 / 0.4 um in 10 fingers of 19 um |
| drv | 3 stages of taper 4.66, NMOS / PMOS 0.5 / 1.25, 2.33 / 5.83 and 10.84 / 27.1 um, L 0.45 / 0.4 um |

| figure at the corner | tt_27 | ss_85 | ff_m20 | row |
|---|---|---|---|---|
| VOUT (V) | 2.126 | 2.075 | 2.163 | |
| PCE (%) | 70.50 | 69.26 | 71.25 | at least 60 |
| VCE | 0.8946 | 0.8701 | 0.9137 | at least 0.85 |
| ripple (mV) | 35.2 | 33.4 | 36.7 | at most 100 |
| ibias (uA, the budget's input) | 40 | 40 | 40 | at most 100 |
| qrev (%, edges as settled) | 0.24 | 0.45 | 0.15 | at most 5 |
| drive current of both drv (uA) | 240.0 | 224.0 | 257.0 | |
| swp gate fall / rise (ps) | 410 / 415 | 529 / 530 | 334 / 330 | |

The worst corner is ss_85 for both rows, with 9.26 points of margin on PCE and 0.020 on VCE. The
best worst-corner PCE (69.30 %) lies at swn 390 um, and the chosen point is the narrowest within
0.1 points of it.

| share of the input power (%) | tt_27 | ss_85 | ff_m20 | budget at the worst corner |
|---|---|---|---|---|
| swp channels | 7.96 | 9.94 | 6.44 | |
| swn | 0.96 | 1.17 | 0.80 | |
| off path | 0.00 | 0.00 | 0.00 | |
| swp gates | 12.38 | 11.60 | 13.20 | |
| drv chains | 3.54 | 3.35 | 3.73 | |
| switch path and gate drive | 24.83 | 26.06 | 24.17 | 32 |
| VDDA (40 uA, input) | 2.65 | 2.67 | 2.63 | 40 uA |
| logic (30 uA, input) | 1.99 | 2.00 | 1.98 | 30 uA |
| timing (PCE points lost to the edges) | 0.11 | 0.09 | 0.02 | 2 |

Halving swn to 2 x 190 um (the fault halve_nmos_switch) costs 0.53, 0.62 and 0.52 points of PCE
and lowers VCE by 0.0083, 0.0096 and 0.0073 at tt_27, ss_85 and ff_m20. VCE at ss_85 then reads
0.8605, still above the row's 0.85, so the model predicts that neither row catches this fault at
these sizes. With the turn-off late by 0.04, 0.08 and 0.16 ns (the turn-on as settled), qrev
reads 1.44, 2.40 and 5.52 % at ss_85.

Halving each swp to 95 um with drv unchanged (the fault halve_pmos_switch) lowers VCE to 0.8433,
0.8112 and 0.8693 at tt_27, ss_85 and ff_m20 (by 0.0515, 0.0593 and 0.0444) and raises PCE by
1.64, 0.75 and 2.45 points, since the gate drive falls with the gate. The model predicts that the
row VCE catches this fault at tt_27 and ss_85 (`make size` at commit 54cf166, swn of 2 x 360
um). The steady bench on the fault's copy gave 0.846, 0.808
and 0.872 (doc/rect144.md, "The spec faults").

## PCE and VCE against the switch width

At the worst corner, ss_85, with swn at 380 um and three driver stages, PCE falls and VCE rises
with the swp width (`build/rect144/size_points.csv` of the run above). The loss balance alone
would take a swp below 130 um, where VCE misses the row, and the bound of VCE 0.87 sets 190 um.

| swp (um) | PCE at ss_85 (%) | VCE at ss_85 |
|---|---|---|
| 130 | 70.73 | 0.8403 |
| 150 | 70.39 | 0.8525 |
| 170 | 69.87 | 0.8622 |
| 180 | 69.59 | 0.8663 |
| 190 | 69.26 | 0.8701 |
| 200 | 68.95 | 0.8735 |
| 210 | 68.58 | 0.8767 |
| 250 | 67.11 | 0.8870 |
| 300 | 65.25 | 0.8965 |

A wider swn helps both slowly (swp at 190 um): PCE 68.71, 68.91, 69.09, 69.19, 69.26 and 69.29 %
and VCE 0.8614, 0.8650, 0.8675, 0.8692, 0.8701 and 0.8706 at 200, 250, 300, 350, 380 and 400 um.
Below 120 um of swp no chain of three stages keeps a taper of 4, and a single stage is too slow
for VCE.

`size/pce_vce_ss_85.svg` plots the table (`python3 scripts/plot_size.py
build/rect144/size_points.csv ss_85 380 3 doc/size/pce_vce_ss_85.svg`).

## Stand-in comparison

The second simulation of the block's predictions is the run-cost stand-in with the chosen swn,
swp and drv (`tests/cases/size/standin.spice`, the emitted netlists of the run above). Its own
control (comparators, latch, shared TD and PW lines, flags, bias) drives each swp through one
inverter and drv, and the drivers' supply is strapped to VOUT through a source of its own. The
steady bench (`tests/cases/size/steady.sp`) runs 30 settling and 30 measured cycles at 50 ps with
gear, and `tests/cases/size/search.py` chose the codes at each corner from a coarse grid of TD
and PW and two fine grids around the best pairs, keeping runs with channel qrev at most 5 % and
a drift of VOUT under 1 mV. Every run is in `size/search_<corner>.csv`.

`tests/cases/size/compare.py` then runs `powrix size` with the same sizes, the stand-in's own
VDDA and logic currents and its measured edges (the gate's 50 % points against the leg's
crossings of VOUT), and sets the two side by side. The searches ran at commit 68a2d2e of the
harness, and the comparison at commit 4b23da8.

| corner | codes (TD, PW) | runs | VDDA, logic (uA) | turn-on, turn-off (ps late) |
|---|---|---|---|---|
| tt_27 | 4, 8 | 33 | 105.2, 60.0 | +35, +100 |
| ss_85 | 5, 8 | 28 | 104.7, 50.0 | +243, -162 |
| ff_m20 | 3, 14 | 34 | 125.4, 73.2 | -46, +62 |

| figure | tt_27 stand-in / model | ss_85 stand-in / model | ff_m20 stand-in / model |
|---|---|---|---|
| PCE (%) | 62.03 / 65.44 (0.948) | 60.54 / 63.10 (0.959) | 61.34 / 64.86 (0.946) |
| VCE | 0.8919 / 0.8895 (1.003) | 0.8575 / 0.8494 (1.010) | 0.9094 / 0.9086 (1.001) |
| ripple (mV) | 39.28 / 37.90 (1.036) | 32.75 / 34.81 (0.941) | 43.34 / 40.09 (1.081) |
| switch path (% of the input) | 10.74 / 9.57 (1.123) | 13.78 / 13.68 (1.008) | 9.19 / 7.76 (1.185) |
| drive current of both drv (uA) | 285.5 / 237.7 (1.201) | 262.9 / 215.8 (1.218) | 303.3 / 254.5 (1.192) |
| VOUT (V) | 2.108 / 2.109 (0.999) | 2.029 / 2.014 (1.007) | 2.139 / 2.145 (0.997) |
| gate fall, rise (ps; the model at the chosen point) | 373, 356 / 410, 415 | 485, 479 / 529, 530 | 305, 292 / 334, 330 |

Every figure lies within a third of the stand-in, so no term had to be mended on that account.
The model reads PCE 2.6 to 3.5 points high, and most of that is the drive current, which it
reads 19 to 22 % low. A run of one drv into swp alone at tt_27 (`tests/size.rs`,
`drive_charge_within_a_third_of_a_run_of_the_chain`) draws 0.928 pC a cycle against the model's
0.821 pC (a ratio of 1.13, against 1.20 in the stand-in at tt_27). The model leaves out the
crowbar current of the stages and the Miller charge of their gate-drain overlaps, and `doc/misses.md` lists the
5 % case. The switch path reads up to 18 % low where the stand-in's edges are late (tt_27, ff_m20),
and agrees where they are early (ss_85).

The stand-in's control is not the control that the block will have. It draws 155 to 199 uA from VDDA and
VDDD together against the 70 uA of the budget, and its shared 4-bit lines step the edges by 100
to 320 ps, so its codes leave the edges up to 0.24 ns off the crossings. With that control the
sized power path reaches PCE 60.54 % and VCE 0.8575 at ss_85, 0.54 points and 0.0075 above the
rows. With the budget's control and edges within a code step, the model gives 69.26 % at ss_85;
taken down by the 2.6 points that the model reads high there, that is about 66.7 %.

The two balances of the bench held in every chosen run (pin power against the source side 1.000,
net pin charge against the charge drawn 0.9994 to 0.9999), and the power balance (pin power
against load, switch path and the three supply currents) read 1.006 to 1.007. The remainder is
the comparators' and flags' current drawn from the legs, about 23 uW.
