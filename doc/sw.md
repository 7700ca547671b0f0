# The sw bench

The sw bench (`benches/sw.sp`) measures the two switch cells of rect144 on their own. It gives the
on-resistance of one device of the cross-coupled NMOS pair (swn), the on-resistance of the
high-side PMOS (swp) and the charge that drv must deliver to the swp gate in each carrier cycle,
and prints each of them over the prediction of `powrix size` (`ron_n_ratio`, `ron_p_ratio`,
`qg_p_ratio`). The predictions come from `build/rect144/predicted.spice`, which signoff includes
in every simulation, and the corner's `mos` picks those of its process. The deck is a plain
ngspice deck that instantiates the cells by name and takes `vdd` and `fc` from the corner.

swn and swp are judged on their extracted netlists (Magic's, with the fingers of each device merged
by `powrix merge`). drv has no layout yet, and signoff holds a bench that uses an undrawn cell to
its rows on the schematic alone, so the three rows stay open in `signoff/pending` with their
schematic ratios until drv is drawn. The rows hold at tt_27 only, so `signoff run` simulates that
corner, and the other CI corners below come from `signoff sim`.

## What is measured

| figure | cell | bias | measurement |
|---|---|---|---|
| `ron_n_ohm` | swn | RFN at vdd, RFP at 50 mV, VSS at 0 | 50 mV over the current of the RFP source, operating point |
| `ron_p_ohm` | swp | VOUT at vdd, G at 0, LEG at vdd - 50 mV | 50 mV over the current of the LEG source, operating point |
| `qg_p_pc` | swp | LEG and VOUT at vdd, G switched between 0 and vdd at fc | integral of the gate current over the rising half of the second cycle |

In the swn case MNP conducts with VGS = vdd, and MNN is off because its gate is RFP at 50 mV, so
the RFP current is the channel current of one device. In the swp case VGS = -vdd and the n-well
sits at VOUT as in the block.

The gate of swp is driven by the drv cell of the library from an ideal pulse source (20 ps edges).
drv runs from VOUT, as it runs from VDDD strapped to VOUT in the block. It inverts, so the pulse is
low in the second half of each cycle, when the gate rises. The transient runs two carrier cycles
with `method=gear`, one thread and a maximum step of 10 ps. The first cycle starts from the
operating point, where the chain is static, and the second cycle is measured.

An earlier form of the bench drove the gate through four inverters of its own, tapered by three,
at the hand sizes of the first layouts (swn 200 um, swp 150 um). Its figures are kept below for
reference.

## Figures at the CI corners

The figures below come from `signoff sim signoff/rect144.toml sw --corner CORNER` at commit 74c9e8a
(swn 2 x 380 um in fingers of 20 um, swp 190 um in 10 fingers, drv of three stages), with Magic's
merged swn and swp and the drv schematic, and from the same command with `--schematic`.

| corner | `ron_n_ohm` | `ron_p_ohm` | `qg_p_pc` extracted | `qg_p_pc` schematic | `ron_n_ratio` | `ron_p_ratio` | `qg_p_ratio` extracted, schematic |
|---|---|---|---|---|---|---|---|
| tt_27 | 5.474 | 38.26 | 0.650 | 0.609 | 1.000 | 0.999 | 1.081, 1.013 |
| ss_85 | 7.338 | 49.81 | 0.624 | 0.583 | 1.000 | 0.999 | 1.084, 1.013 |
| ff_m20 | 4.200 | 29.84 | 0.681 | 0.640 | 1.000 | 0.999 | 1.078, 1.012 |

The predicted on-resistances come from tables of devices in 20 um fingers at VGS = vdd, the bias
of the bench, so they agree with the bench to 0.1 %. The gate charge is predicted from the same
tables' Cgg over the swing, and the extracted view adds Magic's wiring on top.

With the four inverters and the hand sizes, at commit 09927f7 (extracted) and a33f939
(schematic), the bench gave these figures.

| corner | `ron_n_ohm` | `ron_p_ohm` | `qg_p_pc` extracted | `qg_p_pc` schematic |
|---|---|---|---|---|
| tt_27 | 10.401 | 48.458 | 0.513 | 0.481 |
| ss_85 | 13.943 | 63.078 | 0.493 | 0.461 |
| ff_m20 | 7.979 | 37.795 | 0.538 | 0.505 |

The on-resistances of the two views agree to all printed digits, because the extraction uses the
default "c" parasitics and adds no series resistance. At the hand sizes the extracted gate charge
was 0.032 pC above the schematic's at each corner, which is Magic's 16 fF of gate wiring (4.7 fF to
LEG, 11.0 fF to VOUT, 0.6 fF to VSS) times vdd. At the chosen sizes the difference is 0.041 pC.

Magic writes every finger with `pre_layout=0`. With it, the kit's PSP parameters shorten the charge
length of the PMOS by 0.1 um (`dlq`) and its overlap by 24 nm (`lov`), and drop the outer fringe
(`cfrw`), which removes about 100 fF of gate capacitance at VGS = -2 V. The kit leaves these
device-level parasitics to the extractor, but Magic adds only the wiring. At commit a33f939, with
Magic's `pre_layout=0` kept, the extracted `qg_p_pc` read 0.338 pC at tt_27, 30 % under the
schematic, and a one-device run with `pre_layout=0` plus Magic's wiring (at 10 um fingers, commit
69118e8) gave 0.338 pC against the bench's 0.346 pC at that commit. `powrix merge` therefore writes
`pre_layout=1` on the merged devices, so that the models' own estimate of these parasitics stands
and Magic's wiring comes on top. Where the two overlap (gate poly to the source and drain Metal1),
the extracted view counts some of the 16 fF twice, which errs on the side of more gate charge.

## Second computations

`tests/sw_bench.rs` runs `powrix size` and `powrix emit --spice` into a folder of its own, then the
deck standalone through ngspice on the schematic netlists, at tt 27 degC with the corner's
parameters, the kit's `.spiceinit`, `.lib cornerMOShv.lib mos_tt` and the predictions. It compares
each figure with a separate estimate and fails outside 0.8 to 1.25 (a factor of 2 either way
falls outside), and it holds each ratio to the measured figure over the prediction of
`sized.json`. The numbers below come from `cargo test --release --test sw_bench -- --nocapture`
at commit 74c9e8a.

| figure | bench | second computation | estimate | ratio |
|---|---|---|---|---|
| `ron_n_ohm` | 5.4739 | one sg13_hv_nmos (380 / 0.45 um, 19 fingers) at VDS = 50 mV, VGS = vdd, 50 mV over the device's `ids` | 5.4739 | 1.0000 |
| `ron_p_ohm` | 38.2628 | one sg13_hv_pmos (190 / 0.4 um, 10 fingers) at VDS = -50 mV, VGS = -vdd, 50 mV over `ids` | 38.2628 | 1.0000 |
| `qg_p_pc` | 0.6085 | mean gate capacitance times vdd, from the imaginary gate admittance at 1 MHz of one sg13_hv_pmos at VGS = 0, -0.5, -1, -1.5 and -2 V (trapezoid rule) | 0.5947 | 1.023 |
| `ron_n_ohm` | 5.4739 | the committed table `tables/ihp-sg13g2/sg13_hv_nmos.csv` (tt, L 0.45 um, VDS 0.05 V, VGS 2.0 V, 1 um fingers): Ron*W of 2232 Ohm um over 380 um | 5.8749 | 0.932 |
| `ron_p_ohm` | 38.2628 | the committed table of sg13_hv_pmos (tt, L 0.4 um, VDS -0.05 V, VGS -2.0 V, 1 um fingers): Ron*W of 6542 Ohm um over 190 um | 34.4313 | 1.111 |
| `ron_n_ratio`, `ron_p_ratio`, `qg_p_ratio` | 1.0000, 0.9994, 1.0126 | the bench's figure over the prediction in `sized.json` at tt_27 | | equal to 1e-4 |

The one-device on-resistances use the same model as the bench, so their agreement checks the
bench's wiring (the measured device, the off device, the sign and the 50 mV), not the model. The
committed tables hold 10 um devices in 1 um fingers, so the comparison with them also spans the
finger geometry (diffusion and fringe at the finger ends); it is within 7 % (NMOS) and 11 %
(PMOS). This is why `powrix size` models the switches from tables of 20 um fingers. The gate
capacitance rises from 176 fF with the switch off to 375 fF with it on. The oxide capacitance
alone (4.97 fF/um2 from the kit's 6.945 nm, times 190 um x 0.4 um) gives 378 fF, close to the
on-state value, or 0.76 pC at 2 V. The bench figure is lower because the gate spends part of its
swing below threshold.

The tests also hold the figure parser (`powrix::bench::figure`) to a garbled value
(`tests/cases/sw/garbled.out`), a missing line (`tests/cases/sw/missing.out`) and a repeated name,
each of which must fail.
