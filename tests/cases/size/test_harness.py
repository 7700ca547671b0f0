#!/usr/bin/env python3
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import textwrap
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import compare  # noqa: E402
import edges  # noqa: E402
import search  # noqa: E402
import summary  # noqa: E402

PERIOD = 1e-9
STEP = PERIOD / 1000


def waves(cycles=3, start=0.0, stop=None, glitch=False, low=0.0, gate_early=False):
    """Leg A above VOUT from 0.2 T to 0.5 T of each cycle, its gate ramping down and up in 0.05 T."""
    stop = cycles * PERIOD if stop is None else stop
    out = 2.0
    fall = (0.15 if gate_early else 0.25) * PERIOD
    rise = 0.55 * PERIOD
    ramp = 0.05 * PERIOD
    rows = []
    n = 0
    while True:
        t = start + n * STEP
        if t > stop + 1e-18:
            break
        phase = (t % PERIOD) / PERIOD
        leg = out + (0.3 - abs(phase - 0.35) * 2)  # above VOUT between 0.2 and 0.5
        x = t % PERIOD
        if x < fall:
            gate = out
        elif x < fall + ramp:
            gate = out - (out - low) * (x - fall) / ramp
        elif x < rise:
            gate = low
        elif x < rise + ramp:
            gate = low + (out - low) * (x - rise) / ramp
        else:
            gate = out
        if glitch and 0.8 * PERIOD <= x < 0.82 * PERIOD:
            gate = 0.5
        rows.append((t, leg, out, gate))
        n += 1
    return rows


def write(rows, header="time v(rfp) v(out) v(xdut.ga)"):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(header + "\n")
    for row in rows:
        handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")
    handle.close()
    return handle.name


def edge_figures(rows, cycles=3):
    path = write(rows)
    try:
        return edges.edge_times(*edges.read_waves(path), 0.0, PERIOD, cycles)
    finally:
        os.unlink(path)


class EdgeTimes(unittest.TestCase):
    def test_ramps_give_their_times(self):
        found = edge_figures(waves())
        self.assertAlmostEqual(found["gfall"], 0.04 * PERIOD, delta=1e-15)
        self.assertAlmostEqual(found["grise"], 0.04 * PERIOD, delta=1e-15)
        self.assertAlmostEqual(found["ton_err"], 0.075 * PERIOD, delta=1e-15)
        self.assertAlmostEqual(found["toff_err"], 0.075 * PERIOD, delta=1e-15)

    def test_gate_before_the_crossing_is_negative(self):
        found = edge_figures(waves(gate_early=True))
        self.assertAlmostEqual(found["ton_err"], -0.025 * PERIOD, delta=1e-15)

    def test_window_start_at_the_slack_passes_and_just_past_it_fails(self):
        edge_figures(waves(start=PERIOD / 50))
        with self.assertRaisesRegex(edges.EdgeError, "not the 3 measured cycles"):
            edge_figures(waves(start=PERIOD / 50 + 2 * STEP))

    def test_window_end_short_of_the_slack_fails(self):
        with self.assertRaisesRegex(edges.EdgeError, "not the 3 measured cycles"):
            edge_figures(waves(stop=3 * PERIOD - PERIOD / 50 - 2 * STEP))

    def test_a_second_gate_fall_in_a_cycle_fails(self):
        with self.assertRaisesRegex(edges.EdgeError, "cycle 0: gate A falls 2"):
            edge_figures(waves(glitch=True))

    def test_a_gate_that_stops_short_of_10_percent_fails(self):
        edge_figures(waves(low=0.19))
        with self.assertRaisesRegex(edges.EdgeError, "10 % and 90 %"):
            edge_figures(waves(low=0.21))

    def test_a_leg_that_stays_below_vout_fails(self):
        rows = [(t, out - 0.5, out, g) for t, _, out, g in waves()]
        with self.assertRaisesRegex(edges.EdgeError, "does not cross VOUT"):
            edge_figures(rows)

    def test_garbled_missing_and_misnamed_waves_fail(self):
        rows = waves(cycles=1)
        path = write(rows)
        with open(path, "a") as handle:
            handle.write("1e-9 2.0 nope 2.0\n")
        with self.assertRaisesRegex(edges.EdgeError, "not four numbers"):
            edges.read_waves(path)
        os.unlink(path)
        with self.assertRaisesRegex(edges.EdgeError, "No such file"):
            edges.read_waves(path)
        path = write(rows, header="time v(rfn) v(out) v(xdut.ga)")
        with self.assertRaisesRegex(edges.EdgeError, "expected the columns"):
            edges.read_waves(path)
        os.unlink(path)

    def test_nan_and_time_going_back_fail(self):
        rows = waves(cycles=1)
        rows[10] = (rows[10][0], float("nan"), 2.0, 2.0)
        path = write(rows)
        with self.assertRaisesRegex(edges.EdgeError, ":12: not four numbers"):
            edges.read_waves(path)
        os.unlink(path)
        rows = waves(cycles=1)
        rows[10], rows[11] = rows[11], rows[10]
        path = write(rows)
        with self.assertRaisesRegex(edges.EdgeError, "time goes back"):
            edges.read_waves(path)
        os.unlink(path)

    def test_command_line_errors(self):
        script = os.path.join(HERE, "edges.py")
        bad = subprocess.run([sys.executable, script, "w.txt", "0", "-1e-9", "3"], capture_output=True)
        self.assertEqual(bad.returncode, 2)
        missing = subprocess.run([sys.executable, script, "/nonexistent/w.txt", "0", "1e-9", "3"], capture_output=True)
        self.assertEqual(missing.returncode, 1)


def result_lines(**change):
    values = {name: "1.5" for name in summary.FIGURES}
    values.update(change)
    return [f"RESULT {name} = {value}" for name, value in values.items() if value is not None]


class Summary(unittest.TestCase):
    def test_every_figure_passes(self):
        self.assertEqual(summary.figures(["noise"] + result_lines())["pce_pct"], 1.5)

    def test_missing_figure_fails(self):
        with self.assertRaisesRegex(summary.SummaryError, "missing: toff_err_ps"):
            summary.figures(result_lines(toff_err_ps=None))

    def test_figure_not_a_number_fails(self):
        for text in ("nan", "inf", "", "-", "1.2.3"):
            with self.assertRaises(summary.SummaryError, msg=text):
                summary.figures(result_lines(vce=text))

    def test_repeated_unknown_and_garbled_lines_fail(self):
        with self.assertRaisesRegex(summary.SummaryError, "given twice"):
            summary.figures(result_lines() + ["RESULT vce = 0.8"])
        with self.assertRaisesRegex(summary.SummaryError, "not a figure"):
            summary.figures(result_lines() + ["RESULT vce_extra = 0.8"])
        with self.assertRaisesRegex(summary.SummaryError, "unparsed"):
            summary.figures(result_lines() + ["RESULT pce_pct 5"])

    def test_log_failures(self):
        gmin = ["Warning: Dynamic gmin stepping failed", "Warning: True gmin stepping failed"]
        self.assertEqual(summary.log_errors(gmin + ["Note: Source stepping completed"]), [])
        source = gmin + ["Warning: source stepping failed"]
        self.assertEqual(summary.log_errors(source + ["Note: Transient op finished successfully"]), [])
        self.assertEqual(summary.log_errors(source), ["Warning: source stepping failed"])
        self.assertEqual(summary.log_errors(["Error: no such vector ga"]), ["Error: no such vector ga"])
        self.assertEqual(len(summary.log_errors(["meas pin_avg failed!", "ERROR: fatal error in ngspice"])), 2)

    def test_log_option_of_the_command(self):
        script = os.path.join(HERE, "summary.py")
        with tempfile.NamedTemporaryFile("w", suffix=".log") as log:
            log.write("Warning: True gmin stepping failed\nWarning: source stepping failed\n")
            log.flush()
            self.assertEqual(subprocess.run([sys.executable, script, "--log", log.name], capture_output=True).returncode, 1)
        self.assertEqual(subprocess.run([sys.executable, script, "--log", "/nonexistent.log"], capture_output=True).returncode, 1)

    def test_timing_without_user_time_fails(self):
        time_lines = ["\tSystem time (seconds): 0.20"]
        log_lines = ["Accepted timepoints = 10", "Rejected timepoints = 1"]
        with self.assertRaisesRegex(summary.SummaryError, "user time"):
            summary.cost(time_lines, log_lines)
        self.assertEqual(summary.cost(time_lines + ["\tUser time (seconds): 1.5"], log_lines)["user"], 1.5)


def row(td=0, pw=0, pce=60.0, vce=0.85, qrev=3.0, status="ok"):
    return {"td": td, "pw": pw, "pce_pct": pce, "vce": vce, "qrev_pct": qrev, "status": status}


class Pick(unittest.TestCase):
    def test_qrev_at_the_limit_passes_and_just_past_it_fails(self):
        self.assertEqual(search.pick([row(td=1, pce=60, qrev=5.0)])["td"], 1)
        self.assertIsNone(search.pick([row(td=1, pce=60, qrev=5.0001)]))

    def test_higher_pce_wins_in_both_orders(self):
        a, b = row(td=1, pce=61.0, vce=0.80), row(td=2, pce=60.0, vce=0.90)
        self.assertEqual(search.pick([a, b])["td"], 1)
        self.assertEqual(search.pick([b, a])["td"], 1)

    def test_higher_vce_wins_a_pce_tie_in_both_orders(self):
        a, b = row(td=1, pce=60.05, vce=0.86), row(td=2, pce=60.0, vce=0.87)
        self.assertEqual(search.pick([a, b])["td"], 2)
        self.assertEqual(search.pick([b, a])["td"], 2)

    def test_pce_just_past_the_tie_band_wins_over_vce(self):
        a, b = row(td=1, pce=60.1001, vce=0.86), row(td=2, pce=60.0, vce=0.87)
        self.assertEqual(search.pick([a, b])["td"], 1)
        self.assertEqual(search.pick([b, a])["td"], 1)

    def test_drifting_and_failed_rows_are_not_picked(self):
        rows = [row(td=1, pce=70, status="drift"), row(td=2, pce=70, status="failed"), row(td=3, pce=50)]
        self.assertEqual(search.pick(rows)["td"], 3)

    def test_least_qrev_in_both_orders_and_settled_first(self):
        a, b = row(td=1, qrev=7.0), row(td=2, qrev=6.0)
        self.assertEqual(search.least_qrev([a, b])["td"], 2)
        self.assertEqual(search.least_qrev([b, a])["td"], 2)
        self.assertEqual(search.least_qrev([row(td=3, qrev=1.0, status="drift"), a])["td"], 1)

    def test_drift_limit(self):
        self.assertTrue(search.settled({"drift_mv": 1.0}))
        self.assertTrue(search.settled({"drift_mv": -1.0}))
        self.assertFalse(search.settled({"drift_mv": 1.0001}))
        self.assertFalse(search.settled({"drift_mv": -1.0001}))

    def test_fine_grid_stays_in_the_codes_and_skips_tried_pairs(self):
        self.assertEqual(sorted(search.fine_grid((0, 15), {(0, 15)})), [(0, 14), (1, 14), (1, 15)])
        self.assertEqual(len(search.fine_grid((7, 7), {(7, 7), (8, 8)})), 7)

    def test_centres_are_distinct_pairs_in_the_order_of_pick_then_least_qrev(self):
        rows = [row(td=1, pce=60), row(td=1, pce=59, status="drift"), row(td=2, pce=59.5),
                row(td=3, pce=62, qrev=6.0), row(td=4, pce=50, qrev=5.5)]
        self.assertEqual([r["td"] for r in search.centres(rows, 3)], [1, 2, 4])
        self.assertEqual([r["td"] for r in search.centres(list(reversed(rows)), 3)], [1, 2, 4])
        self.assertEqual(search.centres([], 2), [])

    def test_summary_with_a_missing_or_garbled_figure_fails(self):
        good = "run x: header\ncpu_s = 1\n" + "\n".join(f"{n} = 1" for n in summary.FIGURES)
        self.assertEqual(search.parse_summary(good)["vce"], 1.0)
        with self.assertRaisesRegex(ValueError, "missing vce"):
            search.parse_summary(good.replace("\nvce = 1", ""))
        with self.assertRaises(ValueError):
            search.parse_summary(good.replace("vce = 1", "vce = x"))
        with self.assertRaisesRegex(ValueError, "unparsed"):
            search.parse_summary(good + "\nsomething else")


FAKE_RUNNER = textwrap.dedent("""\
    #!/usr/bin/env python3
    import sys
    sys.path.insert(0, {here!r})
    from summary import FIGURES
    name, corner, netdir, td, pw, nsettle, nmeas, tmax, vout0 = sys.argv[1:]
    td, pw = int(td), int(pw)
    if (td, pw) == (1, 4):
        print("run.sh: ngspice failed", file=sys.stderr)
        sys.exit(1)
    values = dict.fromkeys(FIGURES, 1.0)
    values.update(pce_pct=60 - 0.5 * (td - 6) ** 2 - 0.5 * (pw - 10) ** 2, vce=0.8 + 0.001 * pw + 0.0001 * td,
                  qrev_pct=3 + abs(td - 6), vout_end_v=2.0 + 0.01 * int(name[-1]),
                  drift_mv=3.0 if (td, pw) == (7, 9) and name.endswith("_1") or (td, pw) == (10, 14) else 0.2)
    print("run " + name + ": fake")
    print("cpu_s = 1")
    for key, value in values.items():
        print(key + " = " + str(value))
""")


class SearchFlow(unittest.TestCase):
    def test_stages_reruns_and_choice(self):
        with tempfile.TemporaryDirectory() as folder:
            runner = os.path.join(folder, "run.sh")
            with open(runner, "w") as handle:
                handle.write(FAKE_RUNNER.format(here=HERE))
            os.chmod(runner, 0o755)
            flow = search.Search("fake", "tt_27", folder, 2.1, 10, 30, "50", runner)
            with contextlib.redirect_stdout(io.StringIO()):
                chosen = flow.run()
        self.assertEqual((chosen["td"], chosen["pw"]), (6, 10))
        failed = [r for r in flow.rows if r["status"] == "failed"]
        self.assertEqual([(r["td"], r["pw"]) for r in failed], [(1, 4)])
        rerun = [r for r in flow.rows if (r["td"], r["pw"]) == (7, 9)]
        self.assertEqual([(r["attempt"], r["status"], r["nsettle"]) for r in rerun], [(1, "drift", 10), (2, "ok", 20)])
        self.assertAlmostEqual(rerun[1]["vout0_v"], 2.01)
        always = [r for r in flow.rows if (r["td"], r["pw"]) == (10, 14)]
        self.assertEqual([(r["status"], r["nsettle"]) for r in always], [("drift", 10), ("drift", 20), ("drift", 40)])
        # 15 coarse pairs and three reruns, then 8 pairs around (7, 9) and 5 more around (5, 9)
        self.assertEqual(len(flow.rows), 31)
        around = {(r["td"], r["pw"]) for r in flow.rows[18:]}
        self.assertEqual(around, {(a, b) for a in range(4, 9) for b in (8, 9, 10)} - {(5, 9), (7, 9)})


class RunnerArguments(unittest.TestCase):
    def runner(self, *args):
        return subprocess.run([os.path.join(HERE, "run.sh"), *args], capture_output=True, text=True)

    def test_unknown_corner_and_codes_out_of_range_are_refused(self):
        self.assertEqual(self.runner("t", "tt_85", ".", "3", "7", "10", "30", "50", "2.0").returncode, 2)
        self.assertEqual(self.runner("t", "tt_27", ".", "16", "7", "10", "30", "50", "2.0").returncode, 2)
        self.assertEqual(self.runner("t", "tt_27", ".", "3", "-1", "10", "30", "50", "2.0").returncode, 2)
        self.assertEqual(self.runner("t", "tt_27", ".", "3", "7", "10", "1", "50", "2.0").returncode, 2)
        self.assertEqual(self.runner("t", "tt_27", ".").returncode, 2)

    def test_missing_or_foreign_drv_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            for cell in ("swn", "swp"):
                open(os.path.join(folder, f"{cell}.spice"), "w").close()
            done = self.runner("t", "tt_27", folder, "3", "7", "10", "30", "50", "2.0")
            self.assertEqual(done.returncode, 1)
            self.assertIn("drv.spice is missing", done.stderr)
            with open(os.path.join(folder, "drv.spice"), "w") as handle:
                handle.write(".subckt drv pulsen G clkon clkoff VDDD VSS\n.ends drv\n")
            done = self.runner("t", "tt_27", folder, "3", "7", "10", "30", "50", "2.0")
            self.assertEqual(done.returncode, 1)
            self.assertIn("no .subckt drv IN G VDDD VSS", done.stderr)


class Compare(unittest.TestCase):
    ROW = {"td": "4", "pw": "8", "status": "ok", "ibias_ua": "105.2", "ilogic_ua": "60.0", "ton_err_ps": "35", "toff_err_ps": "-100"}

    def search_csv(self, rows):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        keys = list(rows[0].keys())
        handle.write(",".join(keys) + "\n")
        for row in rows:
            handle.write(",".join(row[k] for k in keys) + "\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def exits(self, call):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as caught:
            call()
        return str(caught.exception.code)

    def test_the_settled_run_at_the_codes_is_taken(self):
        drifting = dict(self.ROW, status="drift", ibias_ua="1")
        path = self.search_csv([drifting, self.ROW])
        self.assertEqual(compare.measured_run(path, 4, 8)["ibias_ua"], "105.2")
        self.assertIn("no settled run at TD 4, PW 9", self.exits(lambda: compare.measured_run(path, 4, 9)))
        self.assertIn("no settled run", self.exits(lambda: compare.measured_run(self.search_csv([drifting]), 4, 8)))

    def test_missing_and_garbled_inputs_fail(self):
        self.assertIn("cannot read", self.exits(lambda: compare.measured_run("/no/such/search.csv", 4, 8)))
        self.assertIn("no number for ibias_ua", self.exits(lambda: compare.number(dict(self.ROW, ibias_ua="1O5"), "ibias_ua")))
        self.assertIn("no number for vce", self.exits(lambda: compare.number(self.ROW, "vce")))
        self.assertIn("nan", self.exits(lambda: compare.number(dict(self.ROW, ibias_ua="nan"), "ibias_ua")))

    def test_the_spec_takes_the_runs_currents_and_edges(self):
        text = compare.spec_for(self.ROW, "tt_27", {"nmos_w_um": 380.0, "pmos_w_um": 190.0, "stages": 3})
        for line in ["nmos_w_um = [380.0, 380.0]", "pmos_w_um = [190.0, 190.0]", "stages = [3]", "vdda_ua = 105.200",
                     "logic_ua = 60.000", "turn_on_late_ns = 0.0350", "turn_off_late_ns = -0.1000"]:
            self.assertIn(line, text)

    def test_a_ratio_just_past_a_third_either_way_is_flagged(self):
        self.assertNotIn("off by", compare.ratio_row("x", 0.76, 1.0))
        self.assertIn("off by", compare.ratio_row("x", 0.74, 1.0))
        self.assertNotIn("off by", compare.ratio_row("x", 1.33, 1.0))
        self.assertIn("off by", compare.ratio_row("x", 1.34, 1.0))
        # measured over predicted, not the other way round
        self.assertIn("| 2 | 1 | 2.000 |", compare.ratio_row("x", 2.0, 1.0))


if __name__ == "__main__":
    unittest.main()
