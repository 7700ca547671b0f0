# Listed misses

These test cases fail today. They stay in the tests, and `make misses` runs them and prints the
outcome without failing CI. Each one is a known weakness with its reason.

| case | where | what fails | why |
|---|---|---|---|
| ft within 10 % of the unity current-gain crossing | `tests/tables.rs`, `misses::ft_within_10_percent_of_the_unity_current_gain_crossing` | The frequency where the AC short-circuit current gain crosses 1 reads 18.5 % (NMOS) and 15.6 % (PMOS) above the table's ft (gm / 2 pi Cgg), at VGS = 2 V, VDS = 1 V, minimum L, tt. | The drain transcapacitance adds to gm at the crossing (about 11 fF at 17 GHz against about 21 fF of Cgg), so the crossing is not the quasi-static ft. The gating test compares with the current gain extrapolated from 10 MHz at -20 dB/decade, which agrees within 0.1 %. |
| drive charge within 5 % of a run of the chain | `tests/size.rs`, `misses::drive_charge_within_5_percent_of_a_run_of_the_chain` | One drv of the chosen size, driving swp 190 um at 2.1 V (tt, 27 degC, 150 ps input edge), draws 0.928 pC a cycle in ngspice, against 0.821 pC in the model of `powrix size` (ratio 1.13). | The model charges each node of the chain once a cycle from the tables' Cgg and cjd. It leaves out the crowbar current of the stages and the Miller charge of their gate-drain overlaps. The gating test holds the ratio within a third. |
| flag charge within a third of a run of the cell | `tests/control.rs`, `misses::flag_charge_within_a_third_of_a_run_of_the_cell` | One flag cell of the chosen size (tt, 27 degC, 2 V, GB high for a fifth of the cycle around the leg's peak) draws 68.8 fC a cycle from VDDA in ngspice, against 39.8 fC in the model of `powrix size` (ratio 1.73). | The model charges each latch's falling output and inner node, one output stage and the two clock inverters' outputs once a cycle. It leaves out the crowbar current of the clock inverters, whose inputs are GB's edges, and of the latches and output stages while they regenerate. A test holds only the sign of both. |
| a garbled prediction refused by the cmp bench | `tests/cases/benches/test_benches.py`, case `cmp_garbled_prediction` (printed as a listed miss, not run by `make misses`) | With `pred_cmp_delay_ps = 7oo` the cmp deck runs and prints `delay_ratio` near 100 instead of failing. | ngspice reads a number with trailing letters as the number before them (`7oo` as 7, `9o` as 9), and a deck cannot see the text. `powrix size` writes `predicted.spice` from numbers, so only a hand edit can garble it. |
| flags that flip on every decision read as settled | `tests/cases/steady/test_ctrl.py`, cases `flags_every_other_decision` and `target_moves_3_codes_each_decision` (printed as listed misses, not run by `make misses`) | A plant whose flags rise on every other decision, whatever the codes, leaves `settled` at 1 with codes that no target chose (TD 11 and PW 2 from the start codes 8 and 6). A target that steps 3 codes up and back on alternate decisions also ends with `settled` at 1. | Every decision moves each code, and the step is down to 1 after two turns. Flags that flip on every decision then move each code back and forth by one, which is what the search does at a boundary, so the window test cannot tell the two apart. |
| flags that flip in pairs of decisions read as settled | `tests/cases/steady/test_ctrl.py`, case `flags_in_pairs_of_decisions` (printed as a listed miss) | A plant whose flags rise on two decisions out of every three, whatever the codes, leaves `settled` at 1. | A settled code may span 2 codes over the last 3 decisions (SPREAD = 2), because in the block the flags at a boundary code are read differently from one decision to the next. Two moves one way and one back span exactly 2 codes. |
| held codes at a 50 ps step | `tests/cases/held/run.sh ff_m20 50p` (run outside CI, not by `make misses`) | With both legs' codes held at TD 11 and PW 3 and nothing reading the flags, the block at ff_m20 stops at 327.68 ns with "Timestep too small ... trouble with node sp". | At a 50 ps step a flag latch at ff_m20 decides within one step. ngspice's Newton iteration at that step ran away in the latch (its two outputs at 110 V and -94 V on the third iteration), PSP returned NaN at about 1e9 V, and ngspice starts each shorter retry from the NaN. Node sp is named only because it is the first equation. At 25 ps the case runs through, and the block benches read the flags through an adc_bridge, which holds their steps near 25 ps. |
| three spare codes at each end of both lines | the steady bench at commit 624a3d3 (`signoff sim signoff/rect144.toml steady --corner CORNER`, run outside CI) | The held codes keep fewer than the 3 spare codes of the plan: TD 13 at ff_m20 (2 from the top); in the 8 samples at tt_27 PW 1 (sample 3, leg A), TD 15 (sample 5, both legs) and TD 14 (sample 7, leg A); in the further samples 9 to 24 TD 13 (sample 21); at ss_m20, a corner of the full set, TD 2 and PW 3. At ff_85, a corner of the full set, TD and PW both end at code 15 with FON still early and FOFF not late (reported with issue 23; not run here). | The flags' offsets under mismatch (about 50 ps as a standard deviation, doc/control.md) spread the held codes over most of each line, and size's prediction at ff_m20 reads TD 2 codes low, so its choice of the t_d fixed capacitor leaves ff_m20 one code short at the top. size checks the spare codes only at the three corners of `signoff/rect144.limits.toml`, and ff_85 is not one of them. |
| a missing controller refused with its message, every time | `tests/cases/benches/test_benches.py`, cases `steady_no_controller_refused` and `coldstart_no_controller_refused` (they gate CI); a probe outside CI at commit 01902d1 that ran their decks' `run.sp` directly with `ngspice -b`, two at a time on 2 cores | With ngspice's output sent to a file, the run hung at t = 0 in 6 of 10 runs of the steady deck and 3 of 5 of the coldstart deck, until `timeout` stopped it; it never printed "no controller ran". With the output read through pipes, as the bench tests read it, 0 of 40 runs of the steady deck hung, but in the CI run at commit 01902d1 one of the three decks without a controller (the case `steady_no_controller`, since removed as a copy of `steady_no_controller_refused`) was stopped by the runner's 300 s time-out. | Both threads of the hung ngspice wait on a futex: d_cosim's Icarus shim and vvp, which could not open its program, wait on each other. The cause inside the shim is not found. A missing controller thus ends either with the message or with a time-out, and both fail: signoff fails a run that times out, and the bench tests now fail every case whose run the time-out stopped. The two cases can therefore fail CI at random on a clean tree. |
| size's codes within one code of the held codes | the same runs against `make size` at commit 624a3d3 | TD at ff_m20 reads 11.0 against 13 held, PW at ss_85 9.4 against 7. | The path model's reference reads its unit current 5 % low at ff_m20 and 4 % high at ss_85 against the bias cell, and size takes FOFF's lag from the flag bench at tt_27, which at ss_85 is 45 ps later (doc/control.md, "Codes in the block"). |
| a short steady run within 1.3 CPU-minutes | the steady bench at commit 624a3d3 | A short run of 50 periods took 105, 125 and 143 CPU-s at ff_m20, tt_27 and ss_85. | With the flags' output stages the block has 159 PSP instances, and their fast edges shorten the time steps; the ceiling of section 8 of the plan no longer holds on the schematic. |
| the cold start in the 8 samples at ss_85 | `signoff sim` of the coldstart bench from a copy of the configuration with a row of 8 samples at ss_85, commit 80566a7 (run outside CI) | In sample 2 the cold search did not settle (leg A ended at TD 0 and PW 0, leg B at TD 0 and PW 12), so reach read 0 % with the output near 92 % of the steady run's; the other 7 samples reached 99.3 to 100.2 %. | Not found yet. The steady run of the same sample settled at TD 6, PW 7 and TD 3, PW 9. |
