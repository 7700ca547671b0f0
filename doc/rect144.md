# rect144, the block

rect144 is the full-wave active rectifier with per-leg edge timing. `powrix emit` writes it as a
netlist from `sized.json`, and signoff holds this schematic to every binding row until the block is
drawn. It holds the power path (one swn, a swp and a drv on each leg), the control of each leg
(cmp, dly and flag), one bias cell for both legs and the 100 pF decap of twelve cap_cmim units. Its
159 PSP instances are under the ceiling of 160.

| cell | copies | PSP instances each | what it does in the block |
|---|---|---|---|
| swn | 1 | 2 | cross-coupled NMOS pair, each leg to VSS |
| swp | 2 | 1 | high-side PMOS of a leg to VOUT, n-well on VOUT |
| drv | 2 | 6 | tapered chain from the leg's pulse to its swp gate |
| cmp | 2 | 8 | common-gate comparator of the leg against VDDA |
| dly | 2 | 27 | half of the SR latch, the t_d and t_pw lines and the pulse gate |
| flag | 2 | 33 | FON and FOFF latches of the leg, clocked from its drv's last-stage input, with an output stage on each latch output |
| bias | 1 | 7 | self-biased reference with an rppd and a start-up path |
| decap | 1 | 0 | twelve cap_cmim units of 74.285 um on VCAP |

## Pins and straps

| pin | direction | what |
|---|---|---|
| RFP, RFN | in | the two legs of the differential RF input |
| VOUT | out | the swp outputs |
| VCAP | inout | top plate of the decap |
| VDDA | in | supply of bias, cmp and flag |
| VDDD | in | supply of drv and dly |
| VSS | inout | ground and substrate |
| TD_A3..TD_A0, TD_B3..TD_B0 | in | turn-on delay code of each leg, most significant bit first |
| PW_A3..PW_A0, PW_B3..PW_B0 | in | on-pulse code of each leg |
| FON_A, FON_B | out | rises when the leg's switch turned on while the leg was below VOUT (early) |
| FOFF_A, FOFF_B | out | rises when the leg's switch turned off while the leg was below VOUT (late) |

VCAP, VDDA and VDDD are strapped to VOUT at the level above. The benches strap them through 0 V
sources, so that the load, decap, VDDA and VDDD currents are measured apart. The flags have no
enable, because `powrix size` puts their cost under the 1 point of PCE that would call for one.

## The controller in the benches

In release 1 the controller lives in the benches, in `benches/steady_ctrl.v`, which ngspice runs
through `d_cosim` (Icarus Verilog). It reads the four flags and its start codes through
`adc_bridge`s and drives the sixteen code bits through a `dac_bridge`. Nothing else of the block is
read. A flag pin rises when its event is seen, and the controller takes the event on the rising
edge (high above vdd/2). Each pin of the flag cell is driven by an inverter from its latch.

Both legs start from one TD and one PW, which the controller reads from eight pins (four bits each,
most significant first) 1 ps into the run. The decks drive these pins through sources and an
`adc_bridge`:

| deck | start codes | held before the search |
|---|---|---|
| steady, loadstep | `pred_td_code` and `pred_pw_code` of `predicted.spice`, size's codes for the corner's mos | no |
| coldstart | the deck's own `.param` values `cold_td` and `cold_pw`, both 0 | 90 periods (START) |

`predicted.spice` gives the codes for mos -1 (ss), 0 (tt) and +1 (ff) only, and -1 at any other
mos. Before the transient each deck stops with exit code 1 when a start code is not a whole number
from 0 to 15, and the steady and loadstep decks name the corner's mos ("steady: no predicted codes
for mos = 2 in predicted.spice"). A code parameter that is left out stops ngspice itself
("Undefined parameter").

d_cosim's code model passes the value of every input to the program at time 0, while the inputs
settle, so a start bit that never changes is not lost. The stand-in runs of the bench tests at mos
-1, 0 and +1, whose codes set and clear every bit, each started from their own codes. Each deck
still reads the codes that the controller drove two periods into the run, before its first decision,
and prints them as `start_td` and `start_pw` (leg A). When either leg's codes differ from those that
the deck gave, the deck stops with exit code 1 and prints both. The controller also prints a line
`start: td N pw N`, and a start bit that it reads as x or z clears `settled`.

The controller drives a pin `running`, which rises once it has read its start codes. When vvp
cannot load the program, d_cosim runs on with every output low, so the steady, coldstart and
loadstep decks stop with exit code 1 and the message "no controller ran" when `running` never
rises, rather than read the low pins as a search that did not settle.

Each leg is searched apart, as two codes: TD, and the end code TD + PW, so that a step of TD leaves
the turn-off in place. An early flag moves TD up and a late flag moves the end code down, and the
absence of a flag moves them the other way. The codes change every third period. The period after
a change is not read, because an edge already in flight lands between its old and its new place.
The next two periods are read together, because leg A's FOFF resolves close to the controller's
clock edge and was lost at the edge when single periods were read. A step starts at 4 codes, halves
at each turn and doubles again after three moves the same way.

The search ends after 30 periods (10 decisions), or 60 (20 decisions) in the coldstart bench,
whose search starts from TD 0 and PW 0, far from the codes it settles at. Over its last 3 decisions each code must stay
within 2 codes, no code may be pushed past an end of its range, and PW must lie from 0 to 15. The
controller then holds the highest TD and the lowest end code of those decisions, which are the
latest turn-on that was not early and the earliest turn-off that was not late. A search that fails
any of these clears `settled`, and the benches then print figures that fail every row.

Held codes are valid near the die temperature at which they were searched. Codes searched at one
end of -20 to 85 degC and held at the other fail the binding rows, so the controller at the level
above searches again when the die temperature moves. The benches search at the corner they run, so
none of their runs holds codes across temperature.

The span of 2 codes is wider than a bang-bang search needs on a clean flag. In the block the flags
at a boundary code are read differently from one decision to the next (the output and the other
leg move with every step), and with a span of 1 code most of the 8 mismatch samples did not settle.

## Benches

| bench | what it runs | figures |
|---|---|---|
| steady | the block at the locked operating point, VOUT and VCAP started at size's predicted output, the search from size's codes for the corner's process, 10 settling and 10 measured periods at a 50 ps step | pce_pct, vce, qrev_pct, qrev_pin_pct, ripple_mv, ibias_ua, idrv_ua, vout_v, the codes of each leg, the power split, size's predictions and the ratios |
| coldstart | `benches/coldstart.py` runs the steady bench, then the block from 0 V for 170 periods (1181 ns) with the controller held at TD 0 and PW 0 for 90 periods before it searches for 60 | reach_pct, t90_ns, the codes of both runs |

qrev is taken from the channel current of each swp (PSP's `ids`, signed by the leg less VOUT):
forward charge while a leg is above VOUT, reverse charge while both legs are below it. The net
charge at the VOUT pin is printed beside it as `qrev_pin_pct` and decides nothing. When the forward
channel charge is under half of what the load draws, the switches did not conduct and qrev prints
100. A run whose operating point fails starts from 0 V, and the bench then prints failing figures.

The short steady form measures 10 periods rather than 30. With 137 PSP instances the block ran at
about 1.5 CPU-s a period at a 50 ps step, so 70 periods took 103 s, above the 1.3 CPU-minutes that a
short run may take. With the flags' output stages (159 instances) a short run of 50 periods took
105, 125 and 143 CPU-s at ff_m20, tt_27 and ss_85 (commit 624a3d3), 2.1 to 2.9 CPU-s a period, above
that ceiling again (a listed miss in `doc/misses.md`). The full form measures 200.

The operating point of the block has more than one solution, because of its latches. With mismatch,
ngspice's gmin and source stepping failed in 6 of 8 samples and the run started from 0 V. The steady
and coldstart decks add 10 GOhm from every node to ground (`.options rshunt=1e10`), which draws
0.2 nA a node and lets every sample converge.

### The reset codes of a cold start

The coldstart bench first ran the controller from size's tt codes (TD 8, PW 8). At ss_85 the output
stopped at the passive level, 1.37 V against 2.08 V in the steady run. At that supply the control is
so slow that the gate fell 2 to 2.5 ns after the leg's rising crossing, after the leg had fallen
below VOUT again, and each pulse returned charge from VOUT. Both flags then read early and late, and
the search moved TD up to 15, the wrong way. This is the case that the second review foresaw (S2).

Held codes of 0.7 us from 0 V at ss_85 (runs of `benches/coldstart.sp` without the search):

| TD, PW at reset | VOUT after 0.7 us |
|---|---|
| 8, 8 | 1.33 V (and after the search, at TD 15 and PW 0, 1.37 V at 2.2 us) |
| 4, 4 | 1.31 V |
| 0, 8 | 1.31 V |
| 0, 4 | 1.31 V |
| 0, 2 | 2.04 V |
| 0, 0 | 2.00 V |

The coldstart controller therefore starts from the earliest turn-on and the shortest pulse. At tt_27
and ff_m20 these codes turn the switches on early, which FON reads correctly, and the output holds at
1.81 V and 1.58 V until the search moves the codes.

The same runs with the present lines, codes held from 0 V for 0.7 us by DC sources
(`tests/cases/held/cold_held.sp` at a 25 ps step, a diagnostic, through `signoff sim` with
`--at td_code=N --at pw_code=N` at commit 80566a7):

| TD, PW held | VOUT after 0.7 us, ss_85 | VOUT after 0.7 us, ss_m20 |
|---|---|---|
| 8, 8 | 1.34 V | 1.37 V |
| 4, 4 | 1.99 V | 2.10 V |
| 0, 8 | 2.01 V | 2.11 V |
| 0, 4 | 1.90 V | 2.10 V |
| 0, 2 | 1.77 V | 2.05 V |
| 0, 0 | 1.56 V | 1.95 V |

With TD 0 the block now rises above the passive level (about 1.35 V) at every PW up to 8 at both
corners, most slowly at PW 0 at ss_85, and it stalls only where the turn-on comes late (TD 8). The
coldstart bench's hold of 90 periods at TD 0 and PW 0 ends near 1.5 V at ss_85, and its
search then carries the output the rest of the way (t90 of 686 ns above).

The first table holds for the first t_pw line. The present one is 4.9 to 5.5 of the dly bench's
steps shorter at code 0, so its PW 0 lies near the first line's PW -5. The block must also rise
with its turn-off 3 codes later than the reset end code, at ss_85 and at ss_m20, the lowest passive
level of the full set, because extraction and a slow gate path move the turn-off by that much and
a stalled start never recovers. The coldstart bench ran with the reset codes TD 0, PW 0 and with
PW 3 (`signoff sim signoff/rect144.toml coldstart --corner ss_85 --samples 0`, with `--at
cold_pw=3`, and the same for ss_m20 from a copy of the configuration that includes
`signoff/rect144_full.limits.toml`), at commit 80566a7:

| corner, reset TD / PW | reach, % | t90, ns | codes after the cold start, leg A / leg B (TD, PW) | steady run's codes |
|---|---|---|---|---|
| ss_85, 0 / 0 | 100.4 | 686 | 4, 8 / 4, 8 | 4, 7 / 4, 7 |
| ss_85, 0 / 3 | 100.2 | 186 | 4, 8 / 4, 7 | 4, 7 / 4, 7 |
| ss_85, 0 / 6 | 100.2 | 190 | 4, 8 / 4, 7 | 4, 7 / 4, 7 |
| ss_m20, 0 / 0 | 100.0 | 332 | 2, 3 / 2, 3 | 2, 3 / 2, 3 |
| ss_m20, 0 / 3 | 100.0 | 186 | 2, 3 / 2, 3 | 2, 3 / 2, 3 |

Both corners rise with the reset end code 3 codes later, and ss_85 with it 6 codes later, faster
than from PW 0, so the reset codes stay TD 0 and PW 0. At ss_m20 the steady run holds TD 2 and PW 3, which keep fewer than 3
codes from the bottom of their lines; ss_m20 is a corner of the full set, outside the CI set that
the margin of the plan is judged on, and it stands with the listed miss on the spare codes in `doc/misses.md`.

In the 8 mismatch samples at ss_85 (a record outside CI, from a copy of the configuration with a
row of 8 samples of coldstart_reach at ss_85, commit 80566a7), 7 samples rose and settled, with
reach 99.3 to 100.2 % and t90 672 to 766 ns. In sample 2 the output rose to 1.895 V of the
steady run's (about 92 %), but the cold search did not settle: it ended with leg A at TD 0 and PW 0 and leg B at
TD 0 and PW 12, where the steady run of the same sample held TD 6, PW 7 and TD 3, PW 9. So the
cold start in that sample reads reach 0 %. The cause is not found yet, and the sample stands in the
a listed miss in `doc/misses.md`.

### Held codes at a 50 ps step

A run of the block with both legs' codes held at TD 11 and PW 3 by DC sources, and with nothing
reading the flags, stopped at 327.68 ns at ff_m20 with "Timestep too small ... trouble with node sp"
(`tests/cases/held/run.sh ff_m20 50p` at commit 86cd481). At that time only leg A's switch was
turning on, and the source's common mode stayed within the supply. Leg A's flag latch was deciding,
and at ff_m20 its outputs part with a time constant of 6 to 8 ps, so at a 50 ps step the latch
decides within one step. A trace of the Newton iterates (a wrapper of PSP's evaluation, not kept in
the project) showed the iteration running away in the latch, at 110 V and -94 V on its outputs at
the third iteration. PSP then returned NaN, and ngspice starts each shorter retry from the NaN.
Node sp is named because it is the first equation. Changes of the source's common mode (1 pF,
1 MOhm to 10 GOhm) only moved the stop or let the run finish, so the floating source is not the
cause. The block benches read the flags through an adc_bridge, which holds their steps near 25 ps,
and no Newton iterate of the steady bench at ff_m20 went above 2.5 V. The held deck runs at 25 ps
as a diagnostic and reaches its 50 periods (`tests/cases/held/run.sh ff_m20 25p` at commit
86cd481). The 50 ps form is a listed miss (`doc/misses.md`), because the cause lies in ngspice and
the kit's model, where the project cannot mend it.

### Load step

`benches/loadstep.sp` belongs to the full set and holds no row. It starts like the steady bench,
searches for 30 periods and settles for 20, then switches a second 2 kOhm across the load for 100
periods and takes it away again for 150. It reads the recovery from VOUT through an RC of two
periods, which takes out the ripple and adds about 14 ns. One run at tt_27 (`signoff sim` of the
deck at commit 64e2e65, from a copy of `signoff/rect144.toml` with a `[[bench]]` entry for
it) gave:

| figure | tt_27 |
|---|---|
| VOUT at 2 kOhm / at 1 kOhm, V | 2.128 / 1.959 |
| droop below the 2 kOhm level, mV | 195 |
| overshoot above the final level after the load returns to 2 kOhm, mV | 17 |
| recovery to within 10 mV, after the step down / up, ns | 74 / 69 |

The codes stay where the search left them, so the 1 kOhm level is the block's passive response to
the load with the codes of 2 kOhm.

## Rows at the CI corners

The figures below come from `signoff sim signoff/rect144.toml BENCH --corner CORNER` at commit
624a3d3 (the steady bench with its 8 samples at tt_27) and at commit 80566a7 (the coldstart bench at
each corner, whose cold search runs 60 periods; the cells are those of 624a3d3), on the
schematic of every cell except swn and swp, which are judged as their merged extractions. Predicted
figures are those of `build/rect144/predicted.spice` at the same commit. signoff holds each binding
row open while rect144 has no layout, so every row below stands in `signoff/pending` with these
figures.

| row | limit | tt_27 | ss_85 | ff_m20 | 8 samples at tt_27 | worst |
|---|---|---|---|---|---|---|
| pce, % (predicted) | >= 60 | 66.06 (71.22) | 64.86 (70.06) | 66.14 (71.78) | 64.85 to 65.96 | 64.85 at sample 5 |
| vce (predicted) | >= 0.85 | 0.8962 (0.8948) | 0.8689 (0.8705) | 0.9133 (0.9137) | 0.8813 to 0.8961 | 0.8689 at ss_85 |
| qrev, % (predicted) | <= 5 | 0.12 (0.24) | 0.16 (0.46) | 0.01 (0.15) | 0.00 to 1.54 | 1.54 at sample 6 |
| qrev at the VOUT pin, % (no row) | | 0.61 | 1.65 | 0.42 | -1.24 to 1.99 | |
| ripple, mV (predicted) | <= 100 | 32.6 (34.9) | 28.4 (33.1) | 37.5 (36.5) | 33.3 to 39.6 | 39.6 at sample 3 |
| ibias, uA (predicted) | <= 100 | 46.0 (28.2) | 42.6 (28.6) | 48.8 (28.6) | 42.1 to 52.3 | 52.3 at sample 4 |
| coldstart_reach, % | >= 95 | 100.0 | 100.4 | 100.1 | | 100.0 at tt_27 |
| startup (stretch), t90 in ns | <= 2000 | 738 | 686 | 748 | | 748 at ff_m20 |
| pce_stretch, % | >= 75 | 66.06 | 64.86 | 66.14 | | missed |
| rect_pce, rect_vce, rect_ripple, rect_ibias (tt_27) | 0.75 to 1.33 | 0.928, 1.002, 0.935, 1.629 | | | | rect_ibias missed |

Every binding row is met on the schematic at the three corners and in the 8 samples. Against the
first schematic of the block (commit 9f613a9), qrev fell from 2.97, 3.00 and 0.61 % to 0.12, 0.16
and 0.01 %, because FON now samples near the midpoint of the gate's fall and the search no longer
turns the switches on early. PCE fell by 0.4 to 0.6 points and VCE by 0.001 to 0.004: the flags'
clocks and output stages draw 12 to 15 uA more from VDDA, and FOFF at ss_85 samples 65 ps after the
gate's rise, so the search holds the turn-off about that much early there.

The model row rect_ibias is missed: the block draws 46.0 uA from VDDA at tt_27 against 28.2 uA
predicted. The model reads the flag cell's charge 1.7 times low (a listed miss in `doc/misses.md`)
and leaves out part of the comparators' current in the block. The row stands in `signoff/pending`
with this figure.

### The spec faults

The figures of the first four entries come from the faults stage of `.ci/run` at commit 98eacdd;
those of halve_nmos_switch_ron and halve_pmos_switch from `signoff run signoff/rect144.toml --only
faults` on a copy of commit 98eacdd with their two entries and the patch added, run outside CI.
Each entry simulates its own row on the fault's copy, on the schematic of every cell except swn
and swp, which are their merged extractions.

| fault | row | what the fault's copy gave | clean | size predicts | outcome |
|---|---|---|---|---|---|
| halve_nmos_switch | spec:pce | PCE 66.1, 64.8 and 66.3 % at tt_27, ss_85 and ff_m20 | 66.1, 64.9 and 66.1 % | 69.38 % at ss_85 (-0.68 points) | not caught, listed |
| halve_nmos_switch_vce | spec:vce | VCE 0.886, 0.858 and 0.905 | 0.896, 0.869 and 0.913 | 0.8604 at ss_85 | not caught, listed |
| halve_nmos_switch_ron | spec:sw_ron_n | Ron ratio 2.00 at tt_27 (the sw bench) | 1.000 | size's Ron is that of the full width | caught on the schematic |
| halve_pmos_switch | spec:vce | VCE 0.846, 0.808 and 0.872 (PCE 67.5, 64.9 and 68.3 %) | 0.896, 0.869 and 0.913 | 0.8433, 0.8112 and 0.8693 | caught on the schematic at tt_27 and ss_85 |
| starve_comparator_tail | spec:qrev | the search did not settle at tt_27 and ss_85, so qrev printed 100 %; at ff_m20 it settled at TD 1 and PW 8 (leg A), qrev 0.14 % | 0.12, 0.16 and 0.01 % | release 4.1 to 5.1 ns | caught |
| starve_comparator_tail_pce | spec:pce | the same runs: PCE printed 0 at tt_27 and ss_85, 66.5 % at ff_m20 | 66.1, 64.9 and 66.1 % | | caught |

Halving swn costs about 0.01 of VCE and no PCE in the block: the cross-coupled pair has room. size
predicts VCE within 0.003, and a loss of 0.5 to 0.7 points of PCE where the block moves by -0.04 to
+0.21 points. signoff judges a fault only on an item that the clean design
passes, and holds the extracted items of pce and vce open while rect144 has no layout, so the two
entries on those rows stand in `signoff/pending` with these figures; they are not caught on the
schematic either. The same halved swn reads twice size's Ron in the sw bench, where its third
entry catches it. Halving swp, with the driver as sized for the full width, lowers VCE by 0.04 to
0.06 and is caught on the schematic; PCE rises, as size predicts, because the driver charges half
the gate. With a fifth of the sink current each comparator releases in 4.1 to 5.1 ns (size's
prediction), which holds the SR latch into the next half period, and the search cannot settle at
tt_27 and ss_85.

## Codes against size's prediction

Each leg's codes as the search held them in the steady bench at commit 624a3d3, against size's
prediction at the corner, from which the search starts (rounded), and the codes each keeps from the
ends of its range (0 to 15). The plan asks for 3 at each end.

| | tt_27 | ss_85 | ff_m20 |
|---|---|---|---|
| TD of leg A / leg B (predicted) | 9 / 9 (8.7) | 4 / 4 (5.3) | 13 / 13 (11.0) |
| PW of leg A / leg B (predicted) | 7 / 7 (7.2) | 7 / 7 (9.4) | 6 / 6 (6.3) |
| TD, codes from the bottom / top | 9 / 6 | 4 / 11 | 13 / 2 |
| PW, codes from the bottom / top | 7 / 8 | 7 / 8 | 6 / 9 |

| sample at tt_27 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| TD of leg A / leg B | 9 / 10 | 11 / 8 | 8 / 6 | 9 / 8 | 15 / 15 | 12 / 11 | 14 / 12 | 6 / 7 |
| PW of leg A / leg B | 8 / 6 | 6 / 8 | 1 / 5 | 7 / 8 | 4 / 5 | 10 / 11 | 8 / 9 | 9 / 6 |
| qrev, % | 0.18 | 0.31 | 0.00 | 0.21 | 0.00 | 1.54 | 0.31 | 1.24 |

Every code of the three corners keeps 3 codes from each end except TD at ff_m20, which keeps 2 from
the top. Three of the 8 samples keep fewer: sample 3 holds PW 1 on leg A, sample 5 TD 15 on both
legs and sample 7 TD 14 on leg A. Mismatch spreads TD over 6 to 15 and PW over 1 to 11, mostly
through the flags' offsets (doc/control.md, "Bench figures"), so the
samples alone need the whole range of each line. Every sample settles and meets every row, but
these codes have no margin left for the wiring of the layout (a listed miss in `doc/misses.md`).

size's prediction lies within one code of the held code at tt_27 for both lines, for TD at ss_85
and for PW at ff_m20, and not for TD at ff_m20 (2.0 codes) or PW at ss_85 (2.4 codes), a listed miss in
`doc/misses.md`. doc/control.md ("Codes in the block") gives the causes that were found.

## Sensitivity of the search

Two runs outside CI probe how far the held codes depend on where the search starts and on
mismatch. Both ran at commit 624a3d3.

With the start VOUT moved by -5 mV and by +5 mV from size's prediction (`signoff sim
signoff/rect144.toml steady --corner tt_27 --samples 0 --at start_offset=-5m`, and `5m`), the
search held TD 9 and PW 7 on both legs, as from the prediction itself, and qrev read 0.124 and
0.124 % against 0.123 %, PCE 66.08 and 66.05 % against 66.06 %. On the first schematic of the
block a change of 1.2 mV had moved the held codes by one and qrev by up to 2 points.

A draw of 16 further mismatch samples at tt_27 (`signoff sim signoff/rect144.toml steady --corner
tt_27 --samples 24`, signoff's fixed seed, samples 9 to 24) is a score, not a gate. All 16 settled.

| sample | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 | 21 | 22 | 23 | 24 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| TD, leg A / B | 10 / 9 | 9 / 7 | 10 / 9 | 9 / 10 | 8 / 10 | 7 / 7 | 8 / 8 | 9 / 10 | 9 / 9 | 8 / 9 | 9 / 9 | 10 / 10 | 13 / 13 | 11 / 11 | 7 / 10 | 8 / 7 |
| PW, leg A / B | 9 / 10 | 6 / 8 | 8 / 10 | 7 / 6 | 9 / 7 | 6 / 5 | 6 / 9 | 8 / 8 | 3 / 8 | 9 / 7 | 7 / 7 | 8 / 8 | 8 / 8 | 4 / 3 | 9 / 4 | 7 / 8 |
| qrev, % | 0.96 | 0.37 | 0.70 | 0.14 | 0.97 | 0.11 | 0.67 | 0.60 | 0.34 | 0.54 | 0.22 | 0.21 | 0.05 | 0.00 | 0.92 | 0.65 |

Over all 24 samples qrev stays at or below 1.54 %, PCE between 64.85 and 66.12 % and VCE between
0.8716 and 0.8974. Sample 21 holds TD 13 on both legs, 2 codes from the top of its line; every
other code of samples 9 to 24 keeps 3.

## Power at the worst corner

At ss_85, the corner of the least PCE of the three (sample 5 at tt_27 reads 64.85 %, within 0.01
point of it), the steady bench at commit 624a3d3 splits the input power as follows. VDDD carries
both the drivers and the logic, so its split between them is size's.

| share of the input power at ss_85 | measured | predicted |
|---|---|---|
| load | 64.86 % | 70.06 % (PCE) |
| switch path (swn, swp, reverse charge, off paths) | 13.56 % | 11.07 % |
| VDDD, drivers and logic together | 18.90 % (300.9 uA) | 251.3 uA (224.2 drivers, 27.1 logic) |
| VDDA | 2.68 % (42.6 uA) | 28.6 uA |

The drivers take about 89 % of VDDD in size's split, so near 17 points of the input go to the gate
drive and near 2 points to the logic. The drive current reads 20 % above size's, as the listed miss
on the drive charge (`doc/misses.md`) says. VDDA reads 14 uA above size's and above the budget of
40 uA, which the row ibias (100 uA) does not catch: the flags' two clock inverters and four output
stages a leg switch on every edge of GB.
