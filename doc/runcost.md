# Run cost of the steady bench

We measured what a steady run of rect144 costs in ngspice before the top cell exists, on a
stand-in of the whole block. The switch cells are taken as Magic extracts them, and the rest of
the block is a schematic-level circuit of the planned cells. This note gives the stand-in, the
CPU time of each run, the effect of a halved time step, the choice of the gate finger width, the
finger merge that signoff now judges, and what the figures mean for the budgets of the plan.

## Stand-in and bench

The files are in `tests/cases/runcost/`.

| file | content |
|---|---|
| `swn.extracted.spice`, `swp.extracted.spice` | Magic's netlists with 10 um fingers (`signoff extract`, commit e46a6c1) |
| `swn.extracted20.spice`, `swp.extracted20.spice` | the same with 20 um fingers (commit c5f396c) |
| `standin.spice` | bias, code DACs, comparators, set-reset latch, delay lines, drivers, flags and the top `rect144` |
| `steady.sp` | the steady bench, with its measurements in the control block |
| `run.sh`, `summary.sh` | one run in a folder of its own under `build/runcost/`, timed by `/usr/bin/time -v` |
| `cgg.sp` | gate charge of the two switches, for the finger-width estimate |

The control is built from `sg13_hv_nmos` and `sg13_hv_pmos` at minimum length, except for the
bias and current-source devices. Each leg's common-gate comparator (leg against VOUT) sets or
resets a NAND latch, so the latch output rises when the other leg rises above VOUT. That edge
goes through the t_d line (two inverters starved on the pull-up by the TD DAC), and the t_pw
stage (one inverter starved on the pull-down by the PW DAC) ends the pulse in a NAND gate. A
chain of four inverters (the last one 24 um / 60 um) drives the swp gate. The two flags are
latched comparators clocked from inside the leg A driver at the gate's falling and rising edges.
The bias generator is a self-biased reference with a 36 um `rppd` resistor (about 9 uA a branch).
The TD and PW codes are fixed bench voltages, and each code drives one DAC that both legs share.

The bench runs the locked tt_27 operating point (144 MHz differential sine of 2.5 V peak, 10 Ohm
in each leg, floating source with 1 GOhm to ground, 2 kOhm load, 100 pF on VCAP). VDDA, VDDD
and VCAP are strapped to VOUT through 0 V sources, and a 0 V source in the VOUT pin measures the
pin current. Every run uses `method=gear`, `set num_threads=1`, the kit's `.spiceinit` copied
into its folder, `.lib cornerMOShv.lib mos_tt` and 27 degC. The output is pre-charged by `.ic`
to 2.054 V, the settled level found in a 60 + 5 cycle run, so ten settling cycles reach steady
state (the mean output of the last five cycles of that run agreed to 0.4 mV).

The stand-in runs with the fixed codes TD = 3 and PW = 7, which the bench sets without a search. Each swp gate then goes low within about 0.05 ns
of its leg rising above VOUT and rises about 0.15 ns after the leg falls below it, once a cycle.
The output settles at 2.054 V, with PCE near 60 % and the pin-based qrev near 3.4 %. The
stand-in need not meet the specification, but it does switch as the block will.

The measurements follow section 2 of the plan over the whole measured cycles, as follows.

- PCE is the mean load power over the mean of v(RFP) i(RFP) + v(RFN) i(RFN) at the pins.
- VCE is the mean output over the peak differential input at the pins.
- Ripple is the maximum less the minimum of the output over the measured cycles.
- The pin-based qrev integrates the VOUT pin current while both legs are below VOUT (reverse)
  and while either leg is above it (forward).
- The channel-based qrev (the second measurement) uses the same windows on the sum of the PSP
  channel currents `@n.xdut.xswpa.<inst>.nsg13_hv_pmos[ids]` of both swp cells. PSP gives
  `ids` as a magnitude, so each leg's sum takes the sign of v(leg) - v(VOUT).

## Instance counts

Magic writes one instance a finger. The schematic's `XMNP ... w=200u l=0.45u ng=20` came out
as 20 instances of `w=10u`, and at 20 um fingers as 10 instances of `w=20u`.

| netlist | swn | 2 x swp | rest of the block | PSP instances |
|---|---|---|---|---|
| schematic (a multi-finger device is one instance) | 2 | 2 | 107 | 111 |
| Magic, 10 um fingers | 40 | 30 | 107 | 177 |
| Magic, 20 um fingers | 20 | 16 | 107 | 143 |
| Magic, 20 um fingers, merged by `powrix merge` | 2 | 2 | 107 | 111 |

The rest of the block counts 5 in the bias generator, 22 in the two code DACs, 12 in the
comparators, 8 in the latch, 26 in the delay lines and pulse gates, 16 in the drivers and 18 in
the flags. Per-leg codes (second review, S1) would add two DACs, another 22 instances.

## Runs

Every run is `tests/cases/runcost/run.sh NAME TMAX_PS NSETTLE NMEAS VARIANT` with the default
codes. The bench files are those of commit ec4d1d4, and they are unchanged through 69a877b. Runs
named `a10` used the 10 um netlists, `e20` the 20 um netlists and `m20` the merged netlists that
`make extracted` wrote at commit 5b2f80f. Up to three runs shared the machine with other jobs,
so CPU time varies by about 15 % between repeats of the same run. Repeats gave the same figures
to the last digit, and both CPU times are given.

| run | netlist | max step | cycles | CPU s | time points (rejected) | commit |
|---|---|---|---|---|---|---|
| a10_s50 | Magic 10 um (177) | 50 ps | 10 + 40 | 53.9, 63.6 | 7 295 (740) | ec4d1d4, 59b0910 |
| a10_s25 | Magic 10 um (177) | 25 ps | 10 + 40 | 98.3 | 13 908 (50) | ec4d1d4 |
| a10_f50 | Magic 10 um (177) | 50 ps | 50 + 200 | 291.7, 311.7 | 36 450 (3 714) | ec4d1d4, 59b0910 |
| a10_f25 | Magic 10 um (177) | 25 ps | 50 + 200 | 473.1 | 69 508 (250) | ec4d1d4 |
| e20_s50 | Magic 20 um (143) | 50 ps | 10 + 40 | 57.8, 48.3 | 7 367 (794) | 59b0910 |
| e20_s25 | Magic 20 um (143) | 25 ps | 10 + 40 | 93.8 | 13 907 (25) | 59b0910 |
| e20_f50 | Magic 20 um (143) | 50 ps | 50 + 200 | 214.2, 247.8 | 36 799 (3 956) | 59b0910 |
| e20_f25 | Magic 20 um (143) | 25 ps | 50 + 200 | 365.7 | 69 507 (125) | 59b0910 |
| m20_s50 | merged (111) | 50 ps | 10 + 40 | 37.1, 38.2 | 7 788 (1 038) | 5b2f80f, 59b0910 |
| m20_s25 | merged (111) | 25 ps | 10 + 40 | 55.8 | 14 211 (406) | 5b2f80f |
| m20_f50 | merged (111) | 50 ps | 50 + 200 | 217.2, 197.9 | 38 920 (5 215) | 59b0910 |
| m20_f25 | merged (111) | 25 ps | 50 + 200 | 291.8 | 71 011 (2 006) | 59b0910 |

CPU seconds are user plus system time of ngspice. The time points are ngspice's accepted points
(`rusage all`). Peak memory stayed under 64 MB.

| run | PCE % | VCE | ripple mV | qrev % (pin) | qrev % (channel) |
|---|---|---|---|---|---|
| a10_s50 | 60.247 | 0.86517 | 39.87 | 3.471 | 5.201 |
| a10_s25 | 60.455 | 0.86580 | 39.30 | 3.440 | 4.868 |
| a10_f50 | 60.243 | 0.86517 | 39.67 | 3.461 | 5.225 |
| a10_f25 | 60.450 | 0.86583 | 38.87 | 3.450 | 4.874 |
| e20_s50 | 60.294 | 0.86483 | 39.67 | 3.458 | 5.068 |
| e20_s25 | 60.519 | 0.86551 | 39.17 | 3.346 | 4.689 |
| e20_f50 | 60.305 | 0.86484 | 39.61 | 3.448 | 5.051 |
| e20_f25 | 60.517 | 0.86552 | 38.66 | 3.349 | 4.692 |
| m20_s50 | 60.113 | 0.86499 | 39.34 | 3.400 | 4.944 |
| m20_s25 | 60.351 | 0.86543 | 39.27 | 3.306 | 4.728 |
| m20_f50 | 60.117 | 0.86492 | 39.57 | 3.407 | 4.939 |
| m20_f25 | 60.342 | 0.86546 | 38.67 | 3.319 | 4.734 |

The merge moves the figures less than the halved step does. At 25 ps in the full form the merged
netlist gives PCE 0.29 % lower, the same VCE and ripple within 0.05 %, and qrev 0.03 points lower
than Magic's 20 um netlist.

## Second computations

Two balances check the bench's own measurements. The input power at the pins is computed again
from the source side, as the source's power less the loss in the two 10 Ohm resistors, and the
ratio of the two is printed as `pin_balance`. The net charge through the VOUT pin in a cycle
(forward less reverse) is compared with the charge that the load, VDDA and VDDD draw from the
output node in a cycle, as `q_balance`. A factor of 2 in either power, a reverse charge counted
with the wrong sign (7 % here) or a window that misses part of the cycle moves these ratios far
from 1.

`tests/cases/runcost/run.sh chk_s50 50 10 40 merged` at commit bfbda61 gave `pin_balance = 1`
(to the six printed digits) and `q_balance = 1.00181`, with PCE 60.113 %, pin qrev 3.400 % and
10.66 pC of forward charge a cycle, the same figures as run m20_s50. The load drew 1.027 mA,
VDDA 98 uA and VDDD 355 uA. The first balance follows from the circuit's own equations, so it
checks the formula of the pin power, not the simulator. The second one ties the two charge
windows to the load current.

## Rate

The rate is CPU seconds over the PSP instance count and the simulated time (0.347 us in the
short form, 1.736 us in the full form).

| netlist | short, 50 ps | full, 50 ps | short, 25 ps | full, 25 ps |
|---|---|---|---|---|
| Magic 10 um (177) | 0.88, 1.04 | 0.95, 1.01 | 1.60 | 1.54 |
| Magic 20 um (143) | 1.16, 0.97 | 0.86, 1.00 | 1.89 | 1.47 |
| merged (111) | 0.96, 0.99 | 1.13, 1.03 | 1.45 | 1.51 |

With gear at a 50 ps maximum step the rate is 0.86 to 1.16 CPU-s per PSP instance per simulated
us, which is the plan's trapezoidal figure and below the 1.15 to 1.4 that its 28 % gear surcharge
implies. Gear cost no more than trapezoidal integration here. The same short runs with
`METHOD=trap` (commit 69a877b) took 40.6 s (merged), 44.4 s (20 um) and 60.2 s (10 um), so they
fall inside the spread of the gear runs. Halving the step costs a factor of 1.3 to 1.9. Each
accepted or rejected time point costs 34 to 50 us of CPU per PSP instance, so the cost follows
the instance count and the number of time points, whatever the device width.

## Halved time step

The table gives the change from 50 ps to 25 ps. The plan asks for less than 1 % in PCE, VCE and
ripple and less than 0.2 points in qrev.

| netlist, form | PCE | VCE | ripple | qrev (pin) | qrev (channel) |
|---|---|---|---|---|---|
| Magic 10 um, short | +0.35 % | +0.07 % | -1.44 % | -0.03 points | -0.33 points |
| Magic 10 um, full | +0.34 % | +0.08 % | -2.02 % | -0.01 points | -0.35 points |
| Magic 20 um, short | +0.37 % | +0.08 % | -1.26 % | -0.11 points | -0.38 points |
| Magic 20 um, full | +0.35 % | +0.08 % | -2.41 % | -0.10 points | -0.36 points |
| merged, short | +0.40 % | +0.05 % | -0.17 % | -0.09 points | -0.22 points |
| merged, full | +0.37 % | +0.06 % | -2.26 % | -0.09 points | -0.21 points |

PCE, VCE and the pin-based qrev meet the plan's bounds at 50 ps. Ripple does not, since it moves
by 1.3 to 2.4 % in five of the six pairs. Ripple is a maximum less a minimum taken on the time
points, so it depends on where the points fall. The channel-based qrev moves by 0.21 to 0.38
points, more than the 0.2 points allowed.

The two qrev measurements differ by 1.4 to 1.8 points (3.3 to 3.5 % at the pin against 4.7 to
5.2 % in the channel), against the 0.5 points that the plan expects. Forward charge through the
drain-to-well diodes reaches the pin but not the channel, and so does gate charge at the edges,
so the pin-based figure reads lower (the case of second review finding S3).

The short and full forms agree within 0.02 % in PCE and VCE and 0.03 points in pin-based qrev.
Ripple agrees within 0.6 % at 50 ps, but differs by 1.1 to 1.6 % at 25 ps.

## Gate finger width

The gate poly of a switch finger is salicided and contacted at one end, by the gate strap on one
side of the row. Its sheet resistance is 7.0 Ohm/sq (6.2 to 7.8, RSNRSIL in section 2.7 of the
kit's process specification, `rsh_rsil = 7.0` in `cornerRES.lib`). The gate charge of each
switch was measured with `cgg.sp` over a 2 V gate swing (0.239 pF for the 150 um / 0.4 um PMOS
from off to on, 0.354 pF for the 200 um / 0.45 um NMOS), which is about 3.9 fF/um2 of gate.

For a finger of width W_f and length L, in n fingers, with C the whole gate capacitance, we use
the following estimates.

- Gate resistance of the device: R_g = Rsh W_f / (3 L) / n.
- Gate time constant: R_g C.
- Lag of the far end of a finger behind the strap (Elmore delay of the distributed line):
  Rsh c W_f^2 / 2, where c is the capacitance per gate area.

| device | W_f | n | R_f / 3 (Ohm) | R_g (Ohm) | R_g C (ps) | far-end lag (ps) |
|---|---|---|---|---|---|---|
| swp | 10 um | 15 | 58 (65) | 3.9 (4.3) | 0.9 (1.0) | 1.4 (1.6) |
| swp | 18.75 um | 8 | 109 (122) | 13.7 (15.2) | 3.3 (3.6) | 4.9 (5.5) |
| swp | 25 um | 6 | 146 (163) | 24.3 (27.1) | 5.8 (6.5) | 8.7 (9.7) |
| swn | 10 um | 20 | 52 (58) | 2.6 (2.9) | 0.9 (1.0) | 1.4 (1.5) |
| swn | 20 um | 10 | 104 (116) | 10.4 (11.6) | 3.7 (4.1) | 5.5 (6.1) |
| swn | 25 um | 8 | 130 (144) | 16.2 (18.1) | 5.7 (6.4) | 8.6 (9.6) |

Values in parentheses are at the maximum sheet resistance of 7.8 Ohm/sq.

We hold the lag of a finger's far end to a tenth of the 0.08 ns code step (8 ps) at the maximum
sheet resistance. That allows W_f up to 22.7 um for swp and 22.8 um for swn. The spec takes
`finger_w_max_um = 20`, so swn has 10 fingers of 20 um and swp 8 fingers of 18.75 um, both on the
5 nm grid. A limit of 22 um would give 7 swp fingers of 21.43 um, off the grid. At 20 um the gate
adds about 4 ps of RC to an edge of about 150 ps from the driver, so the change from 10 um
fingers is small next to the code step. `signoff run signoff/rect144.toml --only drc,lvs,pex,lef`
passed for swn and swp with 20 um fingers at commit c5f396c (swn 497.9 um2, swp 270.0 um2).

## Finger merge

Wide fingers halve the count, but Magic's 20 um netlist still holds 36 switch instances and the
stand-in 143, above the ceiling of 120. `powrix merge` (src/extract/merge.rs) reads Magic's
netlist and merges the fingers of one device into one instance. Fingers merge when they have
the same model, l, gate and bulk nets and the same pair of diffusion nets, in either order, and
the same other parameters. The merged instance carries the summed w and ng, with the diffusion
areas and perimeters summed on the net where each one lies. Every other line is kept as it is,
so the wiring capacitors stay in the netlist. A line it cannot read fails the merge with its line
number, and the output is written under a temporary name and then renamed.

`make extracted` runs after `emit`. It runs `signoff extract` for swn and swp, then
`powrix merge` into `build/rect144/swn.merged.spice` and `swp.merged.spice`, and `make test`'s
sign-off step depends on it. `signoff/rect144.toml` names these files as the cells' `extracted`
netlists. Note that `signoff extract` refuses a configuration whose `extracted` files do not exist
yet, so the Makefile extracts with a copy of the configuration without those lines
(`build/rect144.magic.toml`).

Since commit 09927f7 the merged devices carry `pre_layout=1` in place of Magic's `pre_layout=0`, so
that the kit's models keep their own estimate of the gate-to-contact fringe and overlap, which
Magic does not extract (`doc/sw.md`). The merged runs in the tables above (m20) were made before
that change, with `pre_layout=0`. The same short run at 50 ps with the merged netlists of
commit 09927f7 (`tests/cases/runcost/run.sh m20p1_s50 50 10 40 merged`, 42.2 CPU-s, 7 559 time
points) gave PCE 57.69 %, VCE 0.8614, ripple 40.57 mV, pin qrev 1.55 % and channel qrev 4.54 %.
The larger gate charge costs 2.4 points of PCE, and it widens the gap between the two qrev
figures to 3.0 points, since more gate charge reaches the VOUT pin at each turn-off (second
review, S3).

At commit 5b2f80f, `signoff run signoff/rect144.toml --only drc,lvs,pex,lef` passed with the merged
netlists (lvs "2 devices and 3 ports match" for swn and "1 devices and 4 ports match" for swp,
pex 131.9 fF and 51.6 fF of wiring). To check that signoff reads them, we changed the merged swp
to w=100u, which failed pex ("XMP is sg13_hv_pmos W=150 L=0.4 in the schematic and W=100 L=0.4
in the layout"). We then removed its wiring capacitors, which failed pex ("0 fF of wiring, under
half of the 51.56 fF that Magic finds"), and restored the file.

## What the figures mean for the budgets

- **120 PSP instances.** This ceiling holds only with the merge. The stand-in counts 111
  instances merged, 143 with Magic's 20 um fingers and 177 with 10 um fingers. The margin is 9
  instances. Per-leg codes (S1) add 22 instances and give 133, over the ceiling, unless the DACs
  are made smaller.
- **Short steady run within 1.3 CPU-min.** The 50 cycles from `.ic` take 37 to 38 CPU-s merged
  at 50 ps (0.62 to 0.64 CPU-min) and 56 CPU-s at 25 ps (0.93 CPU-min). The controller search is
  not in the stand-in. At 0.75 CPU-s a cycle (merged, 50 ps) the 1.3 CPU-min leave about 55
  cycles for the search, and at 1.1 CPU-s a cycle (25 ps) about 20. Without the merge (143
  instances) the 50 cycles alone take 48 to 58 CPU-s.
- **Full steady run within 5 CPU-min.** The 250 cycles take 198 to 217 CPU-s merged at 50 ps
  (3.3 to 3.6 CPU-min), which leaves 1.4 to 1.7 CPU-min for the search. At 25 ps they take 292
  CPU-s (4.9 CPU-min), and the ceiling cannot hold once the search is added. With Magic's 10 um
  netlist the full form took 292 to 312 CPU-s (4.9 to 5.2 CPU-min) at 50 ps, at or over the
  ceiling before any search.
- **Pre-layout check at 0.8 CPU-min a run.** The schematic has the same 111 instances as the
  merged netlist, so a schematic steady run costs the same 0.62 CPU-min before its search. The
  0.8 CPU-min of the budget leave about 15 cycles for the search, and we expect it to exceed 0.8.
- **CI total of 100 CPU-min.** The 31 steady runs of the CI budget (11 extracted, 9 spec faults,
  11 pre-layout) take 19 to 20 CPU-min at 50 ps without the search, against the 35 CPU-min
  budgeted. They fit if the search costs at most about 0.5 CPU-min a run (40 cycles). At 25 ps
  they take 29 CPU-min before the search, so the search may add at most 0.2 CPU-min a run.
  A cold start of 2.2 us at 1.0 CPU-s per instance-us costs about 4 CPU-min on 111 instances
  before the steady case in the same deck, within the 5 CPU-min a run budgeted. The total of
  100 CPU-min holds at 50 ps if the search stays within those 40 cycles. At 50 ps the ripple
  figure fails the step-halving bound, so either a smaller step or a ripple measured on
  interpolated points is needed before that bound holds. A 25 ps step makes every steady run
  about 1.5 times as costly.
