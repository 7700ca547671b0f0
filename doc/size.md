# Sizing the power path

`powrix size rect144` chooses the width of the two swn devices, the width of each swp and the
driver chain (drv) that turns a swp gate. It reads the corners and the operating point of the CI
set from the locked limits file (tt_27, ss_85, ff_m20, each with fc, vamp, rsrc and rload), the
device tables of each corner's process and temperature, and the choices and budgets of
`specs/rect144.toml`. It models one settled carrier cycle at each corner, searches the width
ranges of the spec, and writes `build/rect144/sized.json` with the predictions at each corner,
`build/rect144/predicted.spice` for the benches and `build/rect144/size_points.csv` with every
point it searched.

RESULTS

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
| edge placement | the turn-on is late and the turn-off early by `model.edge_error_ns` (0.04 ns, half the 0.08 ns code step), against the crossings of the open-circuit leg voltage with VOUT, which is where the search of the flags settles |
| off path | with its gate at VOUT, swp conducts from the leg to VOUT once the leg is more than a drop above VOUT (the drain-to-well diode, and the channel, which turns on as the leg becomes its source); the drop is 0.707 V at 27 degC, from a one-device run at 2 mA, and falls by 0.42 mV/K |
| swp gate charge | the trapezoid of the table's Cgg/W over |VGS| from 0 to VOUT at |VDS| = 50 mV, times W, drawn from VOUT once a cycle as the gate rises |
| drv charge | each node of the chain charged once a cycle: the next stage's gates (the same integral) and every stage's drain junctions (the table's cjd/W at VGS = 0, integrated over the swept VDS from 0 to VOUT), half at each edge |
| control | VDDA and the logic current of the budget, drawn from VOUT, as inputs until the control is sized |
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

Each point is a settled cycle at three corners. The search of 840 points takes about 1.5 s on 8
cores (8 CPU-s).
