# The control of rect144

Each leg of the rectifier has its own comparator, delay lines and edge flags, and one reference
biases both legs. The comparator of one leg starts the other leg's turn-on: leg B's comparator
decides as leg B rises above VOUT, and half a period later leg A rises above VOUT. Leg A's t_d line
delays the start by its TD code, and its t_pw line sets how long the pulse lasts by its PW code.
The pulse drives leg A's drv and so its swp gate. The two flags of leg A sample leg A against VOUT
at the gate's fall and rise, so that a controller can step leg A's codes until the edges sit at the
crossings. `powrix size` sizes the four cells at the CI corners, and `powrix emit` writes them as
netlists. None of them is drawn yet, so signoff holds their schematics.

## Cells

| cell | ports | what it holds | PSP instances |
|---|---|---|---|
| bias | VBN VBP VDDA VSS | an NMOS pair of width ratio 4 with an rppd in the wide device's source, a 1:1 PMOS mirror and a three-device start-up path. One unit (2 um by 2 um NMOS on VBN, 4 um by 2 um PMOS on VBP) carries about 4 uA | 7 |
| cmp | LEG OUTN VBN VDDA VSS | a common-gate comparator of LEG against VDDA (strapped to VOUT): a reference PMOS in one finger and a signal PMOS in eight fingers of 1 um by 0.6 um, a dummy finger at each end for a common centroid, an NMOS sink under each, a 15 um cap_cmim holding the common gate to VDDA, and an inverter. OUTN falls while LEG is above the trip point | 8 |
| dly | OWNN QI Q P TD3..TD0 PW3..PW0 VBN VBP VDDD VSS | half of the SR latch that the two legs' cells form (Q = NAND(OWNN, QI)), the t_d line (a node starved on both edges, with PMOS capacitors of 0.3, 0.6, 1.2 and 2.4 um switched by the TD bits and a fixed one), the inverter after it, the t_pw line (a node starved on its rise with PMOS capacitors of 0.4 to 3.2 um by 0.6 um), a fixed one, and the pulse gate P = NOR(XB, Z) with 0.6 um NMOS and 1.2 um PMOS | 27 |
| flag | LEG VOUT GB FON FOFF VDDA VSS | two StrongARM latches of LEG against VOUT, both clocked from GB, the input of drv's last stage: CB (an inverter of GB, 1.0 um NMOS, 0.6 um PMOS) clocks FOFF as the gate rises, and CLK_ON (an inverter of CB, 0.3 um NMOS, 1.0 um PMOS) clocks FON as it falls. Each latch output drives an inverter of 0.6 um by 0.6 um, the one that falls when LEG lies below VOUT to the pin and the other to a dummy node, so a pin rises on its event. FOFF's inner nodes are precharged by two PMOS, FON's joined by an equaliser | 33 |

The block holds one bias, two of each of the other three, and the power path (swn, two swp, two
drv). `powrix size` counts 159 PSP instances for it, under the ceiling of 160.

In the block the two dly cells are joined by their Q and QI pins: each leg's Q falls when the
other leg's comparator decides and rises when its own does. A leg's t_d line starts on the fall
of its Q. The fall of the t_d node, which ends the pulse at the latest, is starved by four units,
so that the node is back at 0 V before the next start, half a period later. With 1.5 units a run
of the block (`tests/cases/control/loop.sh`) found the node still charged at the next start, which
shortened the line by about 0.6 ns at ff_m20.

### The flag cell

The first flag cell clocked FON from an inverter of the swp gate G and drove each pin straight
from its latch. Its FON sampled 76 to 114 ps after the midpoint of the gate's fall, because the
inverter switched on G's slow edge (410 ps from 10 to 90 % at tt_27), and an extra 0.05 fF on a
pin flipped a decision at 10 mV, because the two latch outputs were then no longer balanced.

Both latches now take their clock from GB, the input of drv's last stage, which moves one stage
ahead of the gate. The two inverters in the clock path stand in for that last stage's delay.
CB falls through a 1.0 um NMOS as GB rises, and CLK_ON rises through a 1.0 um PMOS, so FON samples
near the midpoint of the gate's fall. CB rises through a 0.6 um PMOS as GB falls, and FOFF samples
near the midpoint of the gate's rise. Each latch output drives an inverter of its own, so the pin's
load never reaches the latch and both outputs carry the same load. The inverters have a threshold
below half the supply, so the output that stays high, which dips while the latch resolves, does not
raise its pin.

FOFF's latch waits only while the switch is on, which is its t_pw pulse and so as short as about
0.6 ns. With its inner nodes charged only through the latch's own NMOS and an equaliser, as FON's
are, one of the 8 mismatch samples at tt_27 read late at every code, and the search drove PW to 0
on that leg. FOFF's inner nodes are therefore precharged by two PMOS of their own, which makes its
latch sample later by about 100 ps; the 0.6 um PMOS of CB, up from 0.38 um, brings it back.

## What size chooses

| choice | at commit c72a94a | rule |
|---|---|---|
| rppd length | 61 um | the unit current of the model nearest to 4 uA at tt_27 |
| comparator sink | 4 units (16 uA) | the least of 1 to 8 units that decides before its leg's turn-off edge starts and releases within 0.65 of the time from its leg's fall below VOUT to the other leg's rise, at every corner |
| t_d fixed capacitor | 1.0 um | the width that keeps the TD codes that the path model predicts farthest from the ends of the range, at the three corners |
| t_pw fixed capacitor | 0.8 um | the same for PW |

size fails with a message that names the line, the corner and the end when a predicted code keeps
fewer than `dly.spare_codes` (3) codes from an end of its range (`control::check_codes`, with its
cases in `tests/control.rs`), and when a line steps by more than 0.08 ns.

The comparator's sink current flows from the leg while the leg is above the trip point, and not
from VDDA. Its size is set by the release: when the leg falls, the sink must pull the comparator's
output down before the other leg's comparator decides, because the latch waits for it. With one
unit the release took about 2 ns and held the latch up to 1 ns late in a run of the block.

The models behind these choices work from the device tables. The reference solves VGS of the narrow
device less VGS of the wide one equal to I R, with the wide device's threshold raised by its source
voltage. The comparator charges its output node from 0 V with the signal device's current less the
sink's, with the signal device's source below its well. The inverter then switches on that slow slope.
A line's node is charged through its switch first from the starving device's own channel, which
sits in triode at VDDD while the switch is open, and then by the starving current. The gate after
the node switches on its slow slope. Where the tables hold no value, the model takes a figure from
one ngspice run of the device, each named in `src/kit/mod.rs` with its deck in `tests/cases/control/`:
the threshold shift per volt of source above bulk, the capacitance of a PMOS capacitor whose
channel is off, the drain capacitance of one-finger devices, and the channel reservoir of the
starving device.

A second model of the same path, the path model (`size::path`), follows leg A from leg B's crossing
of VOUT to leg A's swp gate node by node, in 1 ps steps on the tables, and size predicts the codes
with it. It differs from size's line model, which still gives the steps and the bench figures, in
these terms:
- The leg near its crossing is the source's sine less VOUT, times the share of it that the power
  path puts across the conducting swp, so the comparator sees the leg clamp as its switch turns on.
- Below the tables' 1 V sweep a device is saturated down to the voltage at which a parabola meets
  the 0.05 V sweep, rather than on a straight line between the two sweeps.
- Every gate (the comparator's inverter, both NANDs, the t_d inverter, the pulse gate and each
  driver stage) is integrated on the waveform of the node that drives it, with the middle node of
  a stacked pair as a node of its own, its input's overlap coupling onto its output, one-finger
  drain junctions, and the channel of a device whose gate is at the rail that turns it fully on.
- The comparator's output node is integrated together with its inverter, and the sink's channel
  adds to that node while the sink is in triode.
- A line's switches take half their channels' charge from the line's node as their gate falls,
  the line switch's source sits below its well, and the code capacitors are engaged at the code
  bits' 2.0 V, not at VDDD. An off capacitor holds more as its gate rises.

The figures it takes from ngspice runs beside the tables are in `src/kit/mod.rs` with their decks
in `tests/cases/control/` (`logic_drain.sp`, `logic_body.sp`, `pmos_cap_off.sp`, `cmp_node.sp`,
`triode.sp`).

## Bench figures

The benches ran with `signoff sim signoff/rect144.toml BENCH --corner CORNER`. The cmp and bias
benches ran on the views that `make emit` writes at commit e43cb11, and these cells are the same at
commit c72a94a. The dly bench ran at commit 624a3d3, with the fixed capacitors of 1.0 and 0.8 um,
and the flag bench on the flag, drv and swp cells of commit c72a94a (these are the same at 624a3d3).
Predicted figures are those of `build/rect144/predicted.spice` at the commit of each run.

| figure | tt_27 | ss_85 | ff_m20 |
|---|---|---|---|
| cmp trip point, mV (predicted) | -81.5 (-81.3) | -89.7 (-96.2) | -76.6 (-71.8) |
| cmp delay at 100 mV above the trip point, ps (predicted) | 1045 (831) | 1233 (943) | 889 (719) |
| cmp delay at 10 / 30 / 300 mV, rising, ps | not decided / 5496 / 281 | not decided / 6356 / 341 | not decided / 4709 / 236 |
| cmp delay at 100 / 300 mV, falling, ps | 1517 / 1179 | 1569 / 1182 | 1460 / 1149 |
| cmp quiescent current from VDDA, uA | 4.01 | 4.12 | 4.10 |
| `delay_ratio` (row cmp_delay, 0.75 to 1.33 at tt_27) | 1.257 | 1.308 | 1.237 |
| t_d at code 0 / 15, ps | 1493 / 2418 | 1564 / 2438 | 1397 / 2326 |
| t_d step, least / most, ps | 48.9 / 66.0 | 46.3 / 62.4 | 49.2 / 66.4 |
| t_pw at code 0 / 15, ps | 553 / 1325 | 662 / 1394 | 476 / 1245 |
| t_pw step, least / most, ps | 43.8 / 55.0 | 41.8 / 52.6 | 43.3 / 54.6 |
| t_d and t_pw monotonic | yes | yes | yes |
| t_pw at the predicted PW code (7, 9, 6), ps (predicted) | 914 (1059) | 1093 (1261) | 785 (900) |
| `tp_ratio` (row dly_tp, 0.75 to 1.33 at tt_27) | 0.863 | 0.866 | 0.872 |
| bias unit current, uA | 4.007 | 4.125 | 4.087 |
| bias current from VDDA, uA (predicted) | 8.40 (7.96) | 8.55 (8.56) | 8.66 (7.76) |
| bias unit at VDDA = 1.3 / 1.6 / 2.3 V, uA | 3.67 / 3.88 / 4.08 | 3.62 / 4.00 / 4.19 | 3.78 / 3.95 / 4.16 |
| bias unit 100 ns after a ramp of VDDA from 0 V, uA | 4.008 | 4.126 | 4.087 |
| FON samples after the midpoint of G's fall, ps, pins unloaded / with 20 fF | 15.0 / 16.3 | 25.9 / 31.1 | 2.8 / 4.1 |
| FOFF samples after the midpoint of G's rise, ps, unloaded / with 20 fF | 20.5 / 20.5 | 65.4 / 65.2 | -3.6 / -3.6 |
| shift of FON / FOFF with 20 fF on both pins, ps | 1.3 / 0.0 | 5.2 / -0.2 | 1.3 / 0.0 |
| flag cell current from VDDA at 144 MHz, uA | 8.84 | 8.57 | 9.23 |
| flag kickback into LEG / VOUT a cycle, fC | 2.73 / 2.76 | 2.49 / 2.51 | 2.93 / 2.97 |

`powrix size` also prints the least VDDA at which the reference keeps its devices in saturation
(the PMOS diode's VSG, the wide NMOS's saturation voltage and the drop across the rppd): 1.25, 1.34
and 1.18 V at tt_27, ss_85 and ff_m20. The bench agrees: at 1.3 V the unit current is 92 % of its
value at 2 V at tt_27, 88 % at ss_85 and 92 % at ff_m20, and it starts from 0 V at every corner.

Both ratio rows hold at every CI corner. The comparator's model reads its delay at 100 mV 20 to
25 % short, and the line model its t_pw 15 to 16 % long.

The flag bench drives one swp gate through drv, with the switch's drain following LEG, and finds
each flag's decision edge by bisection of the gate's edge against the leg's crossing at 1.2 V/ns.
A pin counts as raised when it passes vdd/2 at any time after its gate edge, as the controller
reads it. FON samples within 26 ps of the midpoint of the gate's fall at every CI corner, and 20 fF
on the pins moves either edge by at most 5.2 ps. The pulse gate's PMOS of 1.2 um, half of the
2.4 um before, holds less charge on the t_pw node and lowers the node's threshold, so t_pw at code
0 is 269, 292 and 251 ps shorter than with 2.4 um (the first dly bench run, at commit 9f613a9),
4.9 to 5.5 codes of the bench's step.

Two figures of the model are further off, and neither has a row:
- The flag cell draws more from VDDA in the bench than the model's charge gives, because the
  model leaves out the crowbar current of the clock inverters and of the latches (the listed miss
  of `doc/misses.md`).
- size takes both flags' sampling lags from the flag bench at tt_27 (15 and 20 ps, `src/kit/mod.rs`),
  and the bench reads FOFF's 45 ps later at ss_85 and 24 ps earlier at ff_m20.

Under mismatch the flags move far more than over the corners. The flag bench in the 8 mismatch
samples at tt_27 (a record outside CI, from a copy of the configuration with a row of 8 samples on
`flag.fon_lag_ps`, at commit 624a3d3) gave:

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| FON after the gate's fall, ps | 3.4 | 31.8 | 58.2 | -42.8 | -24.6 | -0.3 | -62.0 | -104.0 |
| FOFF after the gate's rise, ps | 93.8 | 12.8 | -60.6 | -5.2 | 42.5 | -2.1 | 70.6 | 39.0 |
| shift of FON / FOFF with 20 fF, ps | 1.3 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | 2.6 / 0.0 | 1.3 / 0.0 | 1.3 / 1.3 | 1.3 / 0.0 | 3.9 / 1.3 |

The spread, 52 ps (FON) and 49 ps (FOFF) as a standard deviation, is about 60 mV of offset at the
leg's slope, mostly the latches' input pairs of 0.6 um by 0.45 um and the clock inverters. It moves
each held code by about one code a standard deviation, and it is most of the spread of the held
codes in the samples (doc/rect144.md). The load on the pins still moves each edge by at most 3.9 ps.

## Codes in the block

`powrix size` predicts where the flag search will settle each leg's codes with the path model
(`size::path`, below), which follows leg A from the other leg's crossing through the comparator,
the latch, the t_d line at VOUT, the pulse gate and the driver. The search holds the turn-on where
FON stops reading early and the turn-off where FOFF stops reading late, so the predicted edges are
the crossings less the flags' lags (15 and 20 ps, from the flag bench at tt_27). The fixed
capacitors are picked on these codes, and size fails when a predicted code keeps fewer than 3
codes from an end of its range.

The steady bench's search held the codes below at commit 624a3d3, on the cells that `make emit`
writes there (`signoff sim signoff/rect144.toml steady --corner CORNER`; doc/rect144.md gives the
rows). Each leg held the same codes at each corner.

| | tt_27 | ss_85 | ff_m20 |
|---|---|---|---|
| TD predicted (held) | 8.7 (9) | 5.3 (4) | 11.0 (13) |
| PW predicted (held) | 7.2 (7) | 9.4 (7) | 6.3 (6) |
| held TD, codes from the bottom / top of 0 to 15 | 9 / 6 | 4 / 11 | 13 / 2 |
| held PW, codes from the bottom / top | 7 / 8 | 7 / 8 | 6 / 9 |
| comparator decision after the crossing, ps, predicted | 347 | 358 | 337 |
| driver delay at turn-on, ps, predicted | 757 | 966 | 609 |

The prediction lies within one code of the held code at tt_27 for both lines, for TD at ss_85 and
for PW at ff_m20. It reads TD 2 codes low at ff_m20 and PW 2.4 codes high at ss_85. At ff_m20 TD
keeps 2 codes below the top of its line, one fewer than the plan asks, and size, which puts that
code at 11.0, does not see it. Both stand as listed misses in `doc/misses.md`. The reference's unit current is one cause. An operating point of the
emitted bias cell at VOUT gave 4.27, 4.33 and 4.41 uA at tt_27, ss_85 and ff_m20, against 3.98,
4.28 and 3.88 uA in the model, 11 % more at ff_m20, where the lines run faster than the model's.
With that current in size, its TD at ff_m20 came to 13, but its corners then spanned more codes
than the runs (2.8 to 13.1 against 4 to 13), because the path model's other terms were fitted
against runs with the model's reference; size keeps the model's reference.

The t_d step was left at its width of 0.3 um. A step 10 % longer (0.33 um) puts size's longest step
at 81.3 ps at ff_m20, above the 0.08 ns the search needs, and the corners of the runs span 9 codes
(4 to 13), which fits 3 spare codes at each end once they are centred. The dly bench's longest
step is 66.4 ps.

### Segments against runs of the block

`tests/cases/control/segments.py NETDIR` runs `loop.sh` at three code pairs near each corner's held
codes and sets each segment of leg A's timing beside a model's figure at the same codes and at the
run's VOUT. The table gives run / size's model / path model in ps. Size's model was printed at
commit 8c0dae5, the path model at commit 70bd673 (`--model path`), both on the cells of
`make emit` with the spec's parameters. Size's model has no point between its latch and
its line, so its split between the two is taken where its own Q edge crosses half the supply; their
sum is its own.

| corner, TD, PW | VOUT, V | decide | latch | line | pulse | drive on | drive off |
|---|---|---|---|---|---|---|---|
| tt_27, 4, 4 | 2.068 | 385 / 340 / 401 | 258 / 314 / 249 | 1831 / 1618 / 1900 | 1212 / 1119 / 1170 | 715 / 735 / 718 | 784 / 732 / 785 |
| tt_27, 8, 8 | 2.098 | 383 / 344 / 409 | 253 / 311 / 244 | 2110 / 1896 / 2198 | 1480 / 1408 / 1476 | 719 / 725 / 706 | 795 / 722 / 776 |
| tt_27, 10, 10 | 2.048 | 361 / 339 / 395 | 261 / 317 / 252 | 2229 / 2050 / 2318 | 1626 / 1565 / 1611 | 754 / 742 / 728 | 774 / 739 / 802 |
| ss_85, 1, 4 | 2.071 | 408 / 357 / 421 | 332 / 378 / 317 | 1666 / 1446 / 1656 | 1246 / 1176 / 1160 | 908 / 917 / 917 | 978 / 910 / 976 |
| ss_85, 4, 8 | 2.055 | 398 / 354 / 416 | 336 / 379 / 320 | 1845 / 1652 / 1846 | 1501 / 1454 / 1416 | 937 / 923 / 926 | 1015 / 917 / 992 |
| ss_85, 7, 10 | 1.966 | 348 / 347 / 396 | 358 / 396 / 339 | 2031 / 1890 / 2020 | 1649 / 1635 / 1542 | 1026 / 974 / 981 | 1078 / 968 / 1054 |
| ff_m20, 8, 4 | 2.027 | 352 / 325 / 373 | 209 / 271 / 202 | 2004 / 1830 / 2165 | 1146 / 1034 / 1144 | 587 / 611 / 586 | 649 / 609 / 652 |
| ff_m20, 11, 8 | 2.137 | 367 / 334 / 404 | 196 / 260 / 189 | 2290 / 2047 / 2460 | 1450 / 1323 / 1505 | 564 / 583 / 553 | 593 / 579 / 619 |
| ff_m20, 14, 10 | 2.120 | 352 / 332 / 398 | 198 / 261 / 191 | 2483 / 2262 / 2676 | 1350 / 1476 / 1660 | 580 / 587 / 558 | 584 / 583 / 627 |

Within 3 % or 20 ps of the run are 12 of the 54 figures in size's model and 30 in the path model.
With the parameters planned for the dly cell (pw_units 4.0, pw_cap_w_um 0.55, td_cap_w_um 0.33,
cells of `make emit` at pw_units 4.0 and pw_cap_w_um 0.55 with the t_d code capacitors widened
in the emitted dly.spice, and `--choice 61,4,1.3,0.8`, because size refuses td_cap_w_um 0.33 at ff_m20 for a step
of 81.4 ps; `--model size` and `--model path` at commit 70bd673), the counts are 18 and 30, with
the same pattern of misses.

What the path model still misses:
- The decision reads 3 to 14 % long, and more where the codes turn the switch on late, because
  the power path's leg is the one of the spec's turn-on and the run's leg rises further when its
  switch turns on late.
- The t_d line reads up to 4 % long at tt_27 and 7 to 8 % long at ff_m20. In the block each line's
  start kicks VBP down through the gate charge that its starving device gives up as it leaves
  triode, and VBP recovers over about 10 ns. The run's VSG of the starving devices during the line
  is 1.007 to 1.033 V at tt_27 and 0.970 to 1.001 V at ff_m20, against the path model's steady
  1.006 and 0.959 V. The path model has no node for VBP.
- The pulse reads 6 to 7 % short at ss_85 and up to 3.5 % short at tt_27 and at ff_m20 below PW 8. At ff_m20 with TD 11 and 14 the run's pulse is cut by
  leg A's own decision (its Q rises and X falls before Z reaches the pulse gate), which neither
  model holds, so those two figures are no test of the t_pw line.
- The latch reads 3 to 5 % short.

The same kick is larger on one dly cell and its bias alone, as in the dly bench. `tp_dc.sp` in
`tests/cases/control/` (run in a folder with the cells of `make emit` at commit 70bd673 and the
kit's `.spiceinit`) gives t_pw of 744, 1189 and 1596 ps at PW 0, 8 and 15 at ff_m20 from an ideal
2.137 V, a step of 56.8 ps, with VBP pulled from 1.154 V to 1.091 V. The path model gives 859, 1505
and 2075 ps there. The block steps by 69 ps a code at ff_m20 from PW 0 to 8 at TD 5 (VOUT 1.72 to 1.92 V), and by
at least 73 ps at TD 11, where the pulse at PW 8 is already cut, so the dly bench's steps are not
the block's.

The path model's codes for the control that size chooses (`cargo run --release --example segments
-- --predict` at commit 70bd673) against size's and the steady bench's:

| | tt_27 | ss_85 | ff_m20 |
|---|---|---|---|
| TD held by the search | 6 | 1 | 11 |
| TD, size's model / path model | 8.4 / 4.2 | 2.9 / -0.3 | 12.4 / 7.2 |
| PW held by the search | 5 | 6 / 5 | 3 |
| PW, size's model / path model | 7.6 / 5.6 | 9.1 / 8.5 | 7.2 / 4.1 |
| t_d step, ps, path model | 72.1 | 64.0 | 77.5 |
| t_pw step, ps, path model | 74.6 | 63.5 | 81.7 |

Both models aim at the crossing less FON's lag as size computes it (225, 290 and 183 ps), about
130 ps beyond the flag bench's at tt_27, which puts the path model's TD about 2 codes low and its PW
about 2 codes high at tt_27. Size keeps its own model for the choice and the checks, because the
path model's mean t_pw step at ff_m20 (81.7 ps) is above the 80 ps that size requires.

## Current and power

| from | tt_27 | ss_85 | ff_m20 | budget |
|---|---|---|---|---|
| VDDA, predicted (bias, comparators' reference branches, flags) | 19.9 uA | 20.9 uA | 19.7 uA | 40 uA |
| VDDA from the benches (bias, two comparators, two flag cells) | 26.2 uA | 26.2 uA | 27.0 uA | 40 uA |
| VDDA in the block, steady bench at commit 9f613a9 | 31.8 uA | 30.6 uA | 34.2 uA | 40 uA |
| VDDD of the lines, latches and pulse gates, predicted | 31.4 uA | 29.3 uA | 33.3 uA | 30 uA |

The row ibias allows 100 uA. The flags cost about 0.6 of a point of efficiency, under the one
point above which they would get an enable (FEN), so the cell has none. The lines, latches and
pulse gates take 1 to 3.4 uA more from VDDD than the budget at tt_27 and ff_m20. The power path
was searched again with these currents in place of the budget's, which moved swn from 2 x 380 um to
2 x 360 um.
