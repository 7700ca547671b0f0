Design review findings
======================

The findings below come from the design review of the plan, held before design work (*Design
review of the plan*), and from a second reading of the plan and the specification. This table keeps every serious finding with its failing case, its
severity, the fix (or the reason there is none) and the test or run that covers it. A finding
whose covering part is not built yet says "open" and has its row in ``signoff/pending``.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - R1
     - No fixed comparator offset or pulse code places both switch edges over the corners.
       The gate path moves by about 0.3 ns between ss_85 and ff_m20, and reverse charge uses its
       5 % when an edge is 0.10 to 0.15 ns late.
     - blocks release 1
     - 4-bit t_d and t_pw delay lines, latched edge flags and a controller that steps the codes.
     - The steady bench at tt_27, ss_85 and ff_m20 (``make signoff`` at commit 9f613a9, doc/rect144.md):
       each leg's search settled TD at 6, 1 and 11, and qrev from the channel currents was 2.97, 3.00
       and 0.61 %. Held open only because rect144 has no layout (rows ``rect144:spec:qrev``,
       ``rect144:spec:vce``).
   * - R2
     - qrev was set by the integrator and by gate charge. Trapezoidal ringing on the PSP terminal
       currents is rectified by the sign split (10.4 % at 20 ps, 49.6 % at 10 ps with ideal timing).
     - blocks release 1
     - ``method=gear`` in every configuration (``[spice] options`` of ``signoff/rect144.toml``),
       windowed net charge, and a second measurement from the channel currents.
     - gear is set in ``signoff/rect144.toml``. The step-halving runs and the channel-current
       comparison were made on the run-cost stand-in (``doc/runcost.md``, section "Halved time
       step"): PCE, VCE and the pin qrev hold their bounds at 50 ps, while ripple moves by up to
       2.4 % and the channel qrev by up to 0.38 points, and the two qrev figures differ by 1.4 to 1.8
       points. On the block, the steady bench prints both figures at every corner and sample
       (doc/rect144.md). The tests of the deck compare its channel charges with a hand calculation
       on a made-up waveform (``tests/cases/benches/test_benches.py``, cases
       ``steady_charge_late_off`` and ``steady_charge_early_on``).
   * - R3
     - The rectifier may stall at the passive level (1.35 V at 2.2 V drive), where the control is
       2.4 times slower and the first pulses return more charge than they deliver.
     - blocks release 1
     - vamp of 2.5 V (locked), control from the passive level with the reset codes, binding row
       ``coldstart_reach``.
     - The coldstart bench at tt_27, ss_85 and ff_m20 (``make signoff`` at commit 9f613a9): the block
       from 0 V reached 100.0 % of the separate steady run at each corner, after the cold-start
       reset codes were changed (S2). Held open only because rect144 has no layout.
   * - R4
     - The CI budget did not close (139 to 160 CPU-minutes against 100).
     - blocks release 1
     - Short bench forms in CI, a ceiling of 120 PSP instances, 8 samples in CI.
     - The run-cost measurement on the stand-in netlist (``doc/runcost.md``): 0.86 to 1.16
       CPU-s per instance per simulated us with gear at 50 ps. The 120-instance ceiling holds only
       with ``powrix merge`` (111 instances against 143 and 177 unmerged). A short run takes 0.62
       CPU-min and a full one 3.3 to 3.6 CPU-min before the controller search. The CI run itself
       (``.ci/run``) records the rest of the budget.
   * - R5
     - Halving the NMOS switch moves PCE by about one point, so the fault may pass spec:pce.
     - costs days
     - A second fault entry on spec:vce, and a prediction of both effects by ``size``.
     - Both entries run (``tests/faults/halve_nmos_switch.patch``). Neither is caught: the steady
       bench on the fault's copy gave PCE 64.8 % and VCE 0.858 at ss_85, against 64.9 % and 0.869
       clean (faults stage of ``.ci/run`` at commit 98eacdd). signoff holds the extracted items of
       both rows open for the block's layout, so both stand in ``signoff/pending`` with these
       figures. Rows T3 and the faults halve_nmos_switch_ron and halve_pmos_switch cover the rest.
   * - R6
     - The full set could not list a miss, and ``verify`` could not name the CI set.
     - costs days
     - The variant ``rect144-full`` and ``powrix verify --set ci|full``.
     - open: rows ``powrix:fullset`` and ``powrix:verify``.
   * - R7
     - The first piece of work was several days.
     - costs days
     - Ten pieces of about three hours.
     - No test. The issues follow the plan's order of work.

Second reading of the plan
--------------------------

These cases were found by reading the plan and the specification, and nothing was simulated.
All three concern parts that are not built yet (the flag and delay cells, the coldstart and
steady benches), so no simulation could show them. Each one holds for the plan as written, so
its rule is written below and its row in ``signoff/pending`` names it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - S1
     - Only gate A's edges are sensed and both legs share one TD and PW code pair. A 5 % slower
       path to gate B (4.6 ns from decision to turn-off) turns B off 0.23 ns late, about 12 % reverse
       charge on that leg, and no flag shows it.
     - blocks release 1
     - Rule: each leg has its own flag pair (turned on early, turned off late) and its own TD and PW
       codes, and the bench controller searches each leg apart. The pins of rect144 grow to
       TD_A, TD_B, PW_A, PW_B, FON_A, FON_B, FOFF_A and FOFF_B.
     - The steady bench in the 8 samples at tt_27 (``make signoff`` at commit 9f613a9): every sample's
       search settled, with the two legs' TD codes up to 2 codes apart and their PW codes up to 4, and
       qrev lay from 0.91 to 3.07 %. Each leg has its own cmp, dly and flag cell, and the block has 137 PSP instances
       (doc/rect144.md).
   * - S2
     - No bench runs the controller from the cold-start state, and reach_pct can compare a stuck
       output with itself. At ss_85 with the tt reset codes, a late turn-on reads as "early" and the
       search moves the wrong way.
     - blocks release 1
     - Rule: coldstart runs the flag search from the cold-started state with no node reset, and
       compares its output with a separate run from the saved healthy state with searched codes,
       at every corner.
     - The coldstart bench (``benches/coldstart.py``) showed the case at ss_85: from size's tt
       codes the output stopped at 1.37 V, the gate fell after the leg had dropped below VOUT, both
       flags read set, and the search ran TD to 15. The cold-start controller now resets to TD 0
       and PW 0, which turns the switches on early at tt_27 and ff_m20, where FON reads it
       correctly. All three corners then reached 100.0 % (doc/rect144.md, "The reset codes of a cold
       start").
   * - S3
     - Pin-based qrev lets gate charge at turn-off cancel real reverse charge. A 0.25 ns late
       turn-off returns about 0.5 pC, while the rising gate of a 200 um switch (about 0.4 pF over
       2 V) pushes about 0.4 pC into VOUT in the same window, so the row reads 3 % and passes.
     - blocks release 1
     - Rule: qrev is computed from each switch's channel current, or from the pin current less the
       measured gate and junction displacement charge, at every corner and sample and on the
       extracted view.
     - The steady bench takes qrev from the channel currents and prints the pin figure beside it.
       On the block the pin figure read higher than the channel one at tt_27 and ss_85 (3.82 against
       2.97 % and 4.49 against 3.00 %) and lower at ff_m20 (0.18 against 0.61 %), so the pin cannot
       stand in for the channel. The deck's tests hold the channel charges to a hand calculation.

Review of the revised plan
--------------------------

The plan was revised after the first three pieces (per-leg timing, qrev from the channel currents,
the power budget, the schematic of the whole block before the remaining layouts) and read again
by one reviewer with short ngspice decks of the power path (*Design review of the plan*, "Review
of the revised plan"). Its four findings follow.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - V1
     - A width chosen from the loss balance alone fails VCE at ss_85. With ideal gate drive, two
       swp of 100 um give VCE 0.836 while the switch-path and drive loss is flat from 77 to 120 um,
       and no width met the earlier targets of 12 % for the switch path and 7 % for the drive.
     - blocks release 1
     - ``powrix size`` keeps VCE at ``model.vce_min`` = 0.87 at every CI corner and picks the best
       worst-corner PCE under that bound; the budget is switch path and drive 32 %, VDDA 40 uA,
       logic 30 uA and timing 2 %.
     - The bound is in ``size::pick`` with its tests in ``tests/size.rs`` (a point below the bound is
       never picked, in either order; ranges that cannot keep it fail). The stand-in run with the
       sized swn, swp and drv at ss_85, tt_27 and ff_m20 is the second simulation (``doc/size.md``,
       "Stand-in comparison"). Open on the real block: the steady bench (row ``rect144:spec:vce``).
   * - V2
     - The CI budget did not close at the upper measured rate, and the channel qrev of the stand-in
       moved by up to 0.38 points when the step was halved, against a two-sided rule of 0.2 points.
     - costs days
     - The budget takes 1.16 CPU-s per instance-us and 30 measured cycles in CI; the step rule for
       qrev is one-sided. 50 ps is the step that signs off (T5), and a 25 ps run is a diagnostic.
     - The block runs at about 1.5 CPU-s a period at 50 ps, above the table's rate, so the short
       steady form measures 10 periods rather than 30 and stays near 1.3 CPU-minutes. The highest
       qrev at the CI corners and samples was 3.07 %, more than 0.4 points below the limit. The CPU
       time of the whole CI is in the closing note of the issue.
   * - V3
     - A starved comparator tail may leave qrev alone, because the per-leg search absorbs the
       comparator's delay until TD runs out of range; past that the turn-on is late, which costs VCE
       and PCE, and a comparator that stops firing leaves qrev as a ratio of two leakages.
     - costs days
     - size predicts the starved case, a second fault entry goes on the row that moves, and qrev
       fails when the forward channel charge per cycle is under half of the load's charge.
     - ``powrix size`` prints the starved case at each corner: the decision comes 80 ps sooner and
       the release takes 4.1 to 5.1 ns against a limit of 1.4 to 1.5 ns, which holds the latch, so
       it predicts a late turn-on and puts the second entry on spec:pce. Both entries run and are
       caught: the search settled at no corner, so every row failed.
   * - V4
     - A spec fault whose copy is built with ``make emit`` keeps the clean merged netlist, so
       signoff simulates the clean switches.
     - costs days
     - A spec fault's build remakes the extraction and the merge once the cell is drawn, and a test
       shows that the patched netlist differs in the patched device.
     - The halve_nmos_switch entries build with ``make extracted``, so the copy's swn is emitted,
       drawn, extracted and merged again. ``tests/cases/faults/test_fault_netlists.py`` builds each
       spec fault's copy and holds its netlists to the clean ones: only the patched devices differ.

Third revision of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - #
     - failing case
     - severity
     - fix
     - covering test or run
   * - T1
     - FON sampled 76 to 114 ps after the midpoint of the gate's fall, so moving it to the midpoint
       holds each turn-on 1 to 3 codes later and PW that much shorter; one sample already held PW 1
       against a t_pw of 822 ps at code 0, and the corners spanned about 10 TD codes where 3 spare
       codes at each end leave 9.
     - blocks release 1
     - Both flag latches clocked from drv's last-stage input through two inverters, an output
       stage on each latch output, FOFF's inner nodes precharged; the pulse gate's PMOS halved, so
       t_pw at code 0 is 4.9 to 5.5 bench steps shorter; 3 spare codes in size's check. The t_d step
       was not lengthened, because size's step at ff_m20 would reach 81.3 ps.
     - The flag bench at the CI corners (doc/control.md, "Bench figures"): FON within 26 ps of the
       midpoint, 20 fF moving an edge by at most 5.2 ps. The dly bench at commit 624a3d3. The steady
       bench at commit 624a3d3 (doc/rect144.md, "Codes against size's prediction"): every code of
       the three corners keeps 3 spare codes except TD at ff_m20 (13), and samples 3, 5 and 7 keep
       fewer (a listed miss in doc/misses.md). The spare-code check's cases are in
       ``tests/control.rs``.
   * - T2
     - The cold start sat at the end of the code range: at ss_85 the block stalled at the passive
       level from end code 4, and a turn-off that extraction makes 2 to 4 codes later stalls it for
       good.
     - blocks release 1
     - The block must also rise with its turn-off 3 codes later than the reset end code, at ss_85
       and at ss_m20, and the reset codes are chosen for that.
     - The coldstart bench at ss_85 and ss_m20 with the reset codes TD 0, PW 0 and with PW 3
       (``signoff sim ... coldstart --at cold_pw=3``), doc/rect144.md, "The reset codes of a cold
       start".
   * - T3
     - The halved swn can never be caught on PCE or VCE, because the cross-coupled pair has room.
     - costs days
     - The two entries stay as listed misses, a third entry judges swn on sw_ron_n, and
       halve_pmos_switch is the power-path fault that a binding row can catch.
     - The entries halve_nmos_switch_ron (sw bench: Ron ratio 2.00 at tt_27) and
       halve_pmos_switch (VCE 0.808 at ss_85) are caught on the schematic (``signoff run ...
       --only faults`` on a copy of commit 98eacdd, doc/rect144.md, "The spec faults"); rows
       ``rect144:faults:halve_nmos_switch`` and ``rect144:faults:halve_nmos_switch_vce`` stay open.
   * - T4
     - The budget has no room for the flags' output stages and the extracted faults.
     - costs days
     - The coldstart bench's cold run ends 20 periods after its search (140 periods in place of
       2.2 us).
     - The CI run of the closing note of this piece gives the CPU time; the short steady run costs
       about 2 CPU-minutes on the schematic, above its ceiling of 1.3 (a listed miss in doc/misses.md).
   * - T5
     - A 25 ps run changes no verdict, because signoff judges the deck it runs at 50 ps, and a full
       set at 25 ps would cost about twice as much.
     - costs days
     - 50 ps is the step that signs off in CI and in the full set; 25 ps runs are diagnostics.
     - Every block deck (steady, coldstart, loadstep) runs at ``max_step=50p``, and signoff's CI run
       judges those decks. The held-code case of ``tests/cases/held/`` runs at 25 ps as a
       diagnostic of an ngspice failure at 50 ps, not of a row (doc/misses.md).
