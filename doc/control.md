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
| dly | OWNN QI Q P TD3..TD0 PW3..PW0 VBN VBP VDDD VSS | half of the SR latch that the two legs' cells form (Q = NAND(OWNN, QI)), the t_d line (a node starved on both edges, with PMOS capacitors of 0.3, 0.6, 1.2 and 2.4 um switched by the TD bits and a fixed one), the inverter after it, the t_pw line (a node starved on its rise with PMOS capacitors of 0.4 to 3.2 um by 0.6 um), a fixed one, and the pulse gate | 28 |
| flag | LEG VOUT G FON FOFF VDDA VSS | two StrongARM latches of LEG against VOUT: FON clocked by an inverted copy of G (it samples when the switch turns on), FOFF by G itself (when it turns off). Each pin is the latch output that falls when LEG lies below VOUT | 22 |

The block holds one bias, two of each of the other three, and the power path (swn, two swp, two
drv). `powrix size` counts 137 PSP instances for it, under the ceiling of 140.

In the block the two dly cells are joined by their Q and QI pins: each leg's Q falls when the
other leg's comparator decides and rises when its own does. A leg's t_d line starts on the fall
of its Q. The fall of the t_d node, which ends the pulse at the latest, is starved by four units,
so that the node is back at 0 V before the next start, half a period later. With 1.5 units a run
of the block (`tests/cases/control/loop.sh`) found the node still charged at the next start, which
shortened the line by about 0.6 ns at ff_m20.

The FON latch's pin takes no load. An extra 0.05 fF on the pin flips a decision at 10 mV, and
0.3 fF one at 100 mV, because the two outputs are then no longer balanced. The benches read the
pins without load. The flags need output buffers before they are drawn, and these would take the
block past 140 instances (row `powrix:layout:flag`).

## What size chooses

| choice | at commit 9f613a9 | rule |
|---|---|---|
| rppd length | 61 um | the unit current of the model nearest to 4 uA at tt_27 |
| comparator sink | 4 units (16 uA) | the least of 1 to 8 units that decides before its leg's turn-off edge starts and releases within 0.65 of the time from its leg's fall below VOUT to the other leg's rise, at every corner |
| t_d fixed capacitor | 1.3 um | the width that keeps the TD codes where the flag search settles them, at the three corners, farthest from the ends of the range |
| t_pw fixed capacitor | 0.3 um | the same for PW |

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
of VOUT to leg A's swp gate node by node, in 1 ps steps on the tables. Size does not pick on it
yet. It differs from size's model in these terms:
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

The benches ran with `signoff sim signoff/rect144.toml BENCH --corner CORNER`. The cmp, bias and
flag benches ran on the views that `make emit` writes at commit e43cb11, and these cells are the
same at commit 9f613a9. The dly bench ran at commit 9f613a9, with the fixed capacitors of 1.3 and
0.3 um. Predicted figures are those of `build/rect144/predicted.spice` at the commit of each run.

| figure | tt_27 | ss_85 | ff_m20 |
|---|---|---|---|
| cmp trip point, mV (predicted) | -81.5 (-81.3) | -89.7 (-96.2) | -76.6 (-71.8) |
| cmp delay at 100 mV above the trip point, ps (predicted) | 1045 (831) | 1233 (943) | 889 (719) |
| cmp delay at 10 / 30 / 300 mV, rising, ps | not decided / 5496 / 281 | not decided / 6356 / 341 | not decided / 4709 / 236 |
| cmp delay at 100 / 300 mV, falling, ps | 1517 / 1179 | 1569 / 1182 | 1460 / 1149 |
| cmp quiescent current from VDDA, uA | 4.01 | 4.12 | 4.10 |
| `delay_ratio` (row cmp_delay, 0.75 to 1.33 at tt_27) | 1.257 | 1.308 | 1.237 |
| t_d at code 0 / 15, ps | 1590 / 2517 | 1652 / 2531 | 1493 / 2426 |
| t_d step, least / most, ps | 49.1 / 66.4 | 46.5 / 62.8 | 49.4 / 66.7 |
| t_pw at code 0 / 15, ps | 822 / 1656 | 954 / 1738 | 727 / 1566 |
| t_pw step, least / most, ps | 47.4 / 59.9 | 44.6 / 57.6 | 47.7 / 59.7 |
| t_d and t_pw monotonic | yes | yes | yes |
| t_pw at the predicted PW code (8, 9, 7), ps (predicted) | 1255 (1428) | 1405 (1549) | 1123 (1262) |
| `tp_ratio` (row dly_tp, 0.75 to 1.33 at tt_27) | 0.879 | 0.907 | 0.890 |
| bias unit current, uA | 4.007 | 4.125 | 4.087 |
| bias current from VDDA, uA (predicted) | 8.40 (7.96) | 8.55 (8.56) | 8.66 (7.76) |
| bias unit at VDDA = 1.3 / 1.6 / 2.3 V, uA | 3.67 / 3.88 / 4.08 | 3.62 / 4.00 / 4.19 | 3.78 / 3.95 / 4.16 |
| bias unit 100 ns after a ramp of VDDA from 0 V, uA | 4.008 | 4.126 | 4.087 |
| FON decision edge after the midpoint of G's fall, ps | 91.8 | 113.7 | 76.2 |
| FOFF decision edge before the midpoint of G's rise, ps | -3.5 | -7.4 | 1.2 |
| flag cell current from VDDA at 144 MHz, uA | 4.87 | 4.69 | 5.06 |
| flag kickback into LEG / VOUT a cycle, fC | 2.76 / 2.78 | 2.55 / 2.57 | 2.99 / 3.01 |

`powrix size` also prints the least VDDA at which the reference keeps its devices in saturation
(the PMOS diode's VSG, the wide NMOS's saturation voltage and the drop across the rppd): 1.25, 1.34
and 1.18 V at tt_27, ss_85 and ff_m20. The bench agrees: at 1.3 V the unit current is 92 % of its
value at 2 V at tt_27, 88 % at ss_85 and 92 % at ff_m20, and it starts from 0 V at every corner.

Both ratio rows hold at every CI corner. The comparator's model reads its delay at 100 mV 20 to
25 % short, and the line model its t_pw 10 to 14 % long. The flag edge is the delay at which the flag's
decision changes. FON samples about 0.1 ns after the gate's midpoint, so a search on FON settles
the turn-on about that much early. Its window of wrong decisions is no wider than that edge.

Two figures of the model are further off, and neither has a row:
- The flag cell draws 32.5 fC a cycle in an ngspice run of the emitted cell (tt 27 degC, 2 V),
  against 12.9 fC in the model, which leaves out the crowbar current of the clock inverter on G's
  edges and of the latches. It stands as a listed miss (`doc/misses.md`).
- The model puts FON's sampling 225 ps after the gate's midpoint at tt_27 (the clock inverter and
  half of G's edge), against 92 ps in the bench.

Under mismatch the flags' offset is large: 12 random samples at tt_27 with held inputs gave a spread
of 46 mV (FON) and 49 mV (FOFF), about 40 ps at the leg's slope near VOUT. These samples ran outside
signoff with free seeds, so they are an estimate only.

## Codes in the block

`powrix size` predicts where the flag search will settle each leg's codes, from the comparator's
decision on the leg's rise, the latch, the t_d line at VOUT and the driver's delay. The search holds
the turn-on where FON stops reading early, and FON samples after the gate's fall, so the predicted
turn-on is the crossing less FON's lag (225, 290 and 183 ps in the model at tt_27, ss_85 and
ff_m20). The fixed capacitors are picked on these codes.

A first, second simulation of the same path stepped the codes of a run of the block until both
edges sat within a step of their targets (`python3 tests/cases/control/settle.py CORNER TD PW
build/rect144`, with the cells of commit e43cb11, before the lag was in the model and with fixed
capacitors of 1.8 and 0 um). It settled TD at 6, 1 and 9 to 10 and PW at 3, 4 and 3 to 4, against
the model's 9, 4 and 12 and 6, 6 and 6 of that commit. The model's t_d line at VOUT was 8 % short of
the run.

With the lag in the model and the capacitors it now picks, the steady bench's search settles the
codes below (`make signoff` at commit 9f613a9, doc/rect144.md):

| | tt_27 | ss_85 | ff_m20 |
|---|---|---|---|
| TD predicted (held by the search, leg A / leg B) | 8.4 (6 / 6) | 2.9 (1 / 1) | 12.4 (11 / 11) |
| PW predicted (held by the search) | 7.6 (5 / 5) | 9.1 (6 / 5) | 7.2 (3 / 3) |
| comparator decision after the crossing, ps, predicted | 346 | 358 | 338 |
| driver delay at turn-on, ps, predicted | 715 | 913 | 576 |

The model reads TD 1 to 2 codes high and PW 3 to 4 codes high. Its FON lag is about twice the flag
bench's (92 ps at tt_27), and its t_d line is short at VOUT, so the two errors partly cancel in TD.
With TD at 1 at ss_85, the line keeps one code below the settled one rather than the two that size
requires of its own prediction.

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
by hand, and `--choice 61,4,1.3,0.8`, because size refuses td_cap_w_um 0.33 at ff_m20 for a step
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
