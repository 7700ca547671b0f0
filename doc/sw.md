# The sw bench

The sw bench (`benches/sw.sp`) measures the two switch cells of rect144 on their own. It gives the
on-resistance of one device of the cross-coupled NMOS pair (swn), the on-resistance of the
high-side PMOS (swp) and the charge that a driver must deliver to the swp gate in each carrier
cycle. signoff runs it on the extracted netlists of swn and swp (Magic's, with the fingers of each
device merged by `powrix merge`). Its three rows hold at tt_27 only, so `signoff run` simulates that
corner, and the other CI corners below come from `signoff sim`. The
deck is a plain ngspice deck that instantiates the cells by name and takes `vdd` and `fc` from the
corner.

## What is measured

| figure | cell | bias | measurement |
|---|---|---|---|
| `ron_n_ohm` | swn | RFN at vdd, RFP at 50 mV, VSS at 0 | 50 mV over the current of the RFP source, operating point |
| `ron_p_ohm` | swp | VOUT at vdd, G at 0, LEG at vdd - 50 mV | 50 mV over the current of the LEG source, operating point |
| `qg_p_pc` | swp | LEG and VOUT at vdd, G switched between 0 and vdd at fc | integral of the gate current over the rising half of the second cycle |

In the swn case MNP conducts with VGS = vdd, and MNN is off because its gate is RFP at 50 mV, so
the RFP current is the channel current of one device. In the swp case VGS = -vdd and the n-well
sits at VOUT as in the block.

The gate of swp is driven by a chain of four HV inverters from an ideal pulse source (20 ps edges).
The chain stands in for the drv cell until drv exists. It runs from VOUT, as drv will run from
VDDD strapped to VOUT. The stages are tapered by three.

| stage | sg13_hv_nmos W / L | sg13_hv_pmos W / L |
|---|---|---|
| 1 | 0.75 / 0.45 um | 1.5 / 0.4 um |
| 2 | 2.25 / 0.45 um | 4.5 / 0.4 um |
| 3 | 7 / 0.45 um | 14 / 0.4 um (2 fingers) |
| 4 | 21 / 0.45 um (3 fingers) | 42 / 0.4 um (6 fingers) |

On the schematic at tt 27 degC the gate rises in 190 ps (10 to 90 %) and falls in 180 ps, 0.65 ns
after the pulse edge. The transient runs two carrier cycles with `method=gear`, one thread and a
maximum step of 10 ps. The first cycle starts from the operating point, where the chain is static,
and the second cycle is measured. Halving the maximum step to 5 ps moves `qg_p_pc` by
0.002 % (tt_27), 0.011 % (ss_85) and 0.065 % (ff_m20) on the extracted view. One run takes 2.0 to
3.4 CPU-s of ngspice on the extracted view and 0.2 CPU-s on the schematic.

## Figures at the CI corners

The figures below come from `signoff sim signoff/rect144.toml sw --corner CORNER` at commit 09927f7
(20 um fingers, 10 in each swn device and 8 in swp), and from the same command with `--schematic`
at commit a33f939 (the schematic is the same at both).

| corner | `ron_n_ohm` | `ron_p_ohm` | `qg_p_pc` extracted | `qg_p_pc` schematic |
|---|---|---|---|---|
| tt_27 | 10.401 | 48.458 | 0.513 | 0.481 |
| ss_85 | 13.943 | 63.078 | 0.493 | 0.461 |
| ff_m20 | 7.979 | 37.795 | 0.538 | 0.505 |

The on-resistances of the two views agree to all printed digits, because the extraction uses the
default "c" parasitics and adds no series resistance. The extracted gate charge is 0.032 pC above
the schematic's at each corner, which is Magic's 16 fF of gate wiring (4.7 fF to LEG, 11.0 fF to
VOUT, 0.6 fF to VSS) times vdd.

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

`tests/sw_bench.rs` runs the deck standalone through ngspice on the schematic netlists from
`powrix emit`, at tt 27 degC with the corner's parameters, the kit's `.spiceinit` and
`.lib cornerMOShv.lib mos_tt`. It compares each figure with a separate estimate and fails outside
0.8 to 1.25 (a factor of 2 either way falls outside). The numbers below come from
`cargo test --release --test sw_bench -- --nocapture` at commit a33f939.

| figure | bench | second computation | estimate | ratio |
|---|---|---|---|---|
| `ron_n_ohm` | 10.4005 | one sg13_hv_nmos (200 / 0.45 um, 10 fingers) at VDS = 50 mV, VGS = vdd, 50 mV over the device's `ids` | 10.4005 | 1.0000 |
| `ron_p_ohm` | 48.4585 | one sg13_hv_pmos (150 / 0.4 um, 8 fingers) at VDS = -50 mV, VGS = -vdd, 50 mV over `ids` | 48.4585 | 1.0000 |
| `qg_p_pc` | 0.4807 | mean gate capacitance times vdd, from the imaginary gate admittance at 1 MHz of one sg13_hv_pmos at VGS = 0, -0.5, -1, -1.5 and -2 V (trapezoid rule) | 0.4695 | 1.024 |
| `ron_n_ohm` | 10.4005 | the committed table `tables/ihp-sg13g2/sg13_hv_nmos.csv` (tt, L 0.45 um, VDS 0.05 V, VGS 2.0 V): Ron*W of 2232 Ohm um over 200 um | 11.1623 | 0.932 |
| `ron_p_ohm` | 48.4585 | the committed table of sg13_hv_pmos (tt, L 0.4 um, VDS -0.05 V, VGS -2.0 V): Ron*W of 6542 Ohm um over 150 um | 43.6129 | 1.111 |

The one-device on-resistances use the same model as the bench, so their agreement checks the
bench's wiring (the measured device, the off device, the sign and the 50 mV), not the model. The
tables hold 10 um devices in 1 um fingers, so the comparison with them also spans the finger
geometry (diffusion and fringe at the finger ends); it is within 7 % (NMOS) and 11 % (PMOS). The
gate capacitance rises from 139 fF with the switch off to 296 fF with it on. The oxide capacitance
alone (4.97 fF/um2 from the kit's 6.945 nm, times 150 um x 0.4 um) gives 298 fF, close to the
on-state value, or 0.60 pC at 2 V. The bench figure is lower because the gate spends part of its
swing below threshold.

The tests also hold the figure parser (`powrix::bench::figure`) to a garbled value
(`tests/cases/sw/garbled.out`), a missing line (`tests/cases/sw/missing.out`) and a repeated name,
each of which must fail.
