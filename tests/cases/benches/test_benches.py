#!/usr/bin/env python3
import os
import resource
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import runner  # noqa: E402

STANDIN = os.path.join(HERE, "standin.spice")
BIAS_MOS = os.path.join(HERE, "bias_mos.spice")
JOBS = 2

PERIOD_PS = 1e12 / float(runner.CORNER["fc"])
EDGE_PS = 10       # edge of cmp.sp and dly.sp
CMP_STEP_PS = 2    # max_step of cmp.sp
DLY_STEP_PS = 5    # max_step of dly.sp

PREDICTIONS = {"pred_cmp_od_mv": 100, "pred_cmp_delay_ps": 700, "pred_td_code": 8, "pred_pw_code": 5,
               "pred_td_ps": 2300, "pred_tp_ps": 850, "pred_bias_ua": 9}
NO_TRIP = "cmp: OUTN does not fall through vdd/2 in the sweep of LEG, so there is no trip point"
NOT_A_CODE = "dly: pred_td_code or pred_pw_code is not a code from 0 to 15"
UNDECIDED = "dly: a code was not decided, so the steps, ranges and monotonic flags are left out"
DLY_STEPS = ["td_step_max_ps", "td_step_min_ps", "tp_step_max_ps", "tp_step_min_ps", "td_range_ps", "tp_range_ps",
             "td_monotonic", "tp_monotonic"]


class Case:
    def __init__(self, name, deck, cells, check, standin=None, predictions=None, corner=None, listed=False):
        self.name = name
        self.deck = deck
        self.cells = cells
        self.check = check
        self.standin = standin or {}
        self.predictions = PREDICTIONS if predictions is None else predictions
        self.corner = corner
        self.listed = listed


def cells(*names, source=STANDIN, without_pin=None, without_lines=None):
    out = []
    for name in names:
        text = runner.subckt(source, name)
        if without_pin and without_pin[0] == name:
            text = runner.without_pin(text, without_pin[1])
        if without_lines:
            text = "\n".join(line for line in text.splitlines() if not line.startswith(without_lines))
        out.append(text)
    return out


def predictions(drop=None, **change):
    out = dict(PREDICTIONS, **change)
    out.pop(drop, None)
    return out


def table(start, steps):
    out = [start]
    for step in steps:
        out.append(out[-1] + step)
    return out


def fails_early(*texts):
    """A run that must stop with an error before any figure."""
    def check(r):
        r.fails()
        r.absent()
        for text in texts:
            r.says(text)
    return check


# COMPARATOR

def cmp_standin(trip_mv, od10, od30, od100, od300, iq_ua):
    return {"cmp_trip_mv": trip_mv, "cmp_delay_od10_ps": od10, "cmp_delay_od30_ps": od30,
            "cmp_delay_od100_ps": od100, "cmp_delay_od300_ps": od300, "cmp_iq_ua": iq_ua}


def cmp_delay(line_ps, od_mv):
    """The delay that cmp.sp reads from a line: LEG passes the trip point part-way through its edge."""
    return line_ps + EDGE_PS * (300 / (300 + od_mv) - 0.5)


def cmp_undecided(r, od, window_ps):
    r.near(f"delay_od{od}_rise_ps", window_ps + CMP_STEP_PS, 0.5)
    r.near(f"delay_od{od}_fall_ps", window_ps + CMP_STEP_PS, 0.5)
    r.says(f"delay_od{od}_rise_ps: OUTN did not fall within the window, not decided")
    r.says(f"delay_od{od}_fall_ps: OUTN did not rise within the window, not decided")


def cmp_decided(r, od, line_ps):
    for edge in ("rise", "fall"):
        r.near(f"delay_od{od}_{edge}_ps", cmp_delay(line_ps, od), 2)
        r.never_says(f"delay_od{od}_{edge}_ps: OUTN")


def cmp_window(r):
    r.passes()
    r.near("trip_mv", -595, 1)
    cmp_undecided(r, 10, PERIOD_PS)
    cmp_decided(r, 30, PERIOD_PS - 30)
    cmp_decided(r, 100, 700)
    cmp_decided(r, 300, 300)
    r.near("delay_ps", cmp_delay(700, 100), 2)
    r.near("delay_ratio", cmp_delay(700, 100) / 700, 0.003)
    r.never_says("delay_ps: OUTN")
    r.near("iq_ua", 10, 0.01)


def cmp_long_prediction(r):
    r.passes()
    r.near("trip_mv", 295, 1)
    cmp_undecided(r, 10, 10000)
    cmp_decided(r, 30, 10000 - 30)
    cmp_decided(r, 100, 7500)
    cmp_decided(r, 300, 300)
    r.near("delay_ps", 10000 + CMP_STEP_PS, 0.5)
    r.says("delay_ps: OUTN did not fall within the window, not decided")
    r.above("delay_ratio", 2)
    r.near("iq_ua", 20, 0.01)


def cmp_ratio_missing(r):
    r.absent("delay_ratio")


def cmp_ratio_refused(r):
    r.fails()
    r.absent("delay_ratio")


def cmp_cases():
    # The window is one period at 700 ps predicted and 10 ns at 5000 ps predicted. The line of
    # 10 mV ends 30 ps past the window and the line of 30 mV 30 ps inside it.
    at_period = cmp_standin(-595, PERIOD_PS + 30, PERIOD_PS - 30, 700, 300, 10)
    stretched = cmp_standin(295, 10000 + 30, 10000 - 30, 7500, 300, 20)
    plain = cells("cmp", "bias")
    return [
        Case("cmp_window", "cmp", plain, cmp_window, at_period),
        Case("cmp_long_prediction", "cmp", plain, cmp_long_prediction, stretched,
             predictions(pred_cmp_delay_ps=5000, pred_cmp_od_mv=10)),
        Case("cmp_trip_below_sweep", "cmp", plain, fails_early(NO_TRIP), dict(at_period, cmp_trip_mv=-605)),
        Case("cmp_trip_above_sweep", "cmp", plain, fails_early(NO_TRIP), dict(at_period, cmp_trip_mv=305)),
        Case("cmp_no_prediction", "cmp", plain, fails_early(), at_period, predictions(drop="pred_cmp_delay_ps")),
        Case("cmp_letters_prediction", "cmp", plain, fails_early(), at_period, predictions(pred_cmp_delay_ps="abc")),
        Case("cmp_zero_prediction", "cmp", plain, cmp_ratio_missing, at_period, predictions(pred_cmp_delay_ps=0)),
        Case("cmp_no_cell", "cmp", cells("bias"), fails_early("unknown subckt"), at_period),
        Case("cmp_cell_without_outn", "cmp", cells("cmp", "bias", without_pin=("cmp", "OUTN")), fails_early(),
             at_period),
        # ngspice reads 7oo as 7, so the deck cannot see it
        Case("cmp_garbled_prediction", "cmp", plain, cmp_ratio_refused, at_period,
             predictions(pred_cmp_delay_ps="7oo"), listed=True),
    ]


# DELAY LINES

def dly_standin(td, tp):
    out = {f"dly_td{k}_ps": v for k, v in enumerate(td)}
    out.update({f"dly_tp{k}_ps": v for k, v in enumerate(tp)})
    return out


def dly_codes(r, td, tp, codes=range(16)):
    for k in codes:
        r.near(f"td_code{k}_ps", td[k], 1)
        r.near(f"tp_code{k}_ps", tp[k], 1)


def dly_steps(td, tp, pw_code, td_steps, tp_steps, monotonic):
    def check(r):
        r.passes()
        dly_codes(r, td, tp)
        r.near("td_step_max_ps", max(td_steps), 1)
        r.near("td_step_min_ps", min(td_steps), 1)
        r.near("tp_step_max_ps", max(tp_steps), 1)
        r.near("tp_step_min_ps", min(tp_steps), 1)
        r.near("td_range_ps", td[15] - td[0], 1)
        r.near("tp_range_ps", tp[15] - tp[0], 1)
        r.near("td_monotonic", monotonic[0], 0)
        r.near("tp_monotonic", monotonic[1], 0)
        r.near("tp_ps", tp[pw_code], 1)
        r.near("tp_ratio", tp[pw_code] / PREDICTIONS["pred_tp_ps"], 0.002)
        r.never_says("not decided")
    return check


def dly_window(td, tp, window_ps, tp_at_prediction):
    def check(r):
        r.fails()
        r.says(UNDECIDED)
        r.absent(*DLY_STEPS)
        dly_codes(r, td, tp, range(13))
        r.near("td_code13_ps", window_ps - 30, 1)
        r.near("tp_code13_ps", window_ps + DLY_STEP_PS, 0.5)
        r.says("tp_code13_ps: P did not fall within the window, not decided")
        r.never_says("td_code13_ps: P")
        r.near("td_code14_ps", td[14], 1)
        r.near("tp_code14_ps", window_ps - 30 - td[14], 1)
        r.never_says("_code14_ps: P")
        r.near("td_code15_ps", window_ps + DLY_STEP_PS, 0.5)
        r.near("tp_code15_ps", window_ps + DLY_STEP_PS, 0.5)
        r.says("td_code15_ps: P did not rise within the window, not decided")
        r.says("tp_code15_ps: P did not fall within the window, not decided")
        tp_at_prediction(r)
    return check


def dly_cases():
    # Both tables step most at one end and least at the other, in the opposite order in the
    # second run, and one step of each table is 5 ps from zero. The pulse of code 15 ends after
    # 2 * (pred_td_ps + pred_tp_ps) but within the window of one period.
    td_steps_a, tp_steps_a = [200] + [100] * 13 + [5], [-5] + [80] * 13 + [160]
    td_steps_b, tp_steps_b = [-5] + [100] * 13 + [200], [160] + [80] * 13 + [5]
    td_a, tp_a = table(2500, td_steps_a), table(1200, tp_steps_a)
    td_b, tp_b = table(2500, td_steps_b), table(1200, tp_steps_b)

    # Code 13 rises 30 ps inside the window and falls past it, code 14 falls 30 ps inside it and
    # code 15 rises 30 ps past it.
    def edges(window_ps):
        td, tp = table(1000, [100] * 15), table(500, [50] * 15)
        td[13], tp[13] = window_ps - 30, 500
        td[14], tp[14] = 2000, window_ps - 30 - 2000
        td[15], tp[15] = window_ps + 30, 500
        return td, tp

    long_tp_ps = 5000
    long_window = 2 * (PREDICTIONS["pred_td_ps"] + long_tp_ps)
    td_p, tp_p = edges(PERIOD_PS)
    td_l, tp_l = edges(long_window)

    def decided_at_prediction(r):
        r.near("tp_ps", tp_p[5], 1)
        r.near("tp_ratio", tp_p[5] / PREDICTIONS["pred_tp_ps"], 0.002)
        r.never_says("tp_ps: P")

    def undecided_at_prediction(r):
        r.near("tp_ps", long_window + DLY_STEP_PS, 0.5)
        r.says("tp_ps: P did not fall within the window, not decided")
        r.above("tp_ratio", 2)

    plain = cells("dly", "bias", "drv")
    regular = dly_standin(table(1000, [100] * 15), table(500, [50] * 15))
    out = [
        Case("dly_steps_large_first", "dly", plain, dly_steps(td_a, tp_a, 5, td_steps_a, tp_steps_a, (1, 0)),
             dly_standin(td_a, tp_a)),
        Case("dly_steps_large_last", "dly", plain, dly_steps(td_b, tp_b, 0, td_steps_b, tp_steps_b, (0, 1)),
             dly_standin(td_b, tp_b), predictions(pred_td_code=15, pred_pw_code=0)),
        Case("dly_window_period", "dly", plain, dly_window(td_p, tp_p, PERIOD_PS, decided_at_prediction),
             dly_standin(td_p, tp_p)),
        Case("dly_window_long_prediction", "dly", plain,
             dly_window(td_l, tp_l, long_window, undecided_at_prediction), dly_standin(td_l, tp_l),
             predictions(pred_tp_ps=long_tp_ps, pred_td_code=13, pred_pw_code=13)),
    ]
    for name, value in (("td", 16), ("td", -1), ("td", 7.5), ("pw", 16), ("pw", -1), ("pw", 5.5)):
        label = str(value).replace("-", "minus_").replace(".", "p")
        out.append(Case(f"dly_{name}_code_{label}", "dly", plain, fails_early(NOT_A_CODE), regular,
                        predictions(**{f"pred_{name}_code": value})))
    out += [
        Case("dly_no_prediction", "dly", plain, fails_early(), regular, predictions(drop="pred_tp_ps")),
        Case("dly_letters_prediction", "dly", plain, fails_early(), regular, predictions(pred_td_ps="abc")),
        Case("dly_no_cell", "dly", cells("bias", "drv"), fails_early("unknown subckt"), regular),
        Case("dly_no_driver", "dly", cells("dly", "bias"), fails_early("unknown subckt"), regular),
        Case("dly_cell_without_p", "dly", cells("dly", "bias", "drv", without_pin=("dly", "P")), fails_early(),
             regular),
    ]
    return out


# BIAS

def bias_starts(r):
    r.passes()
    r.above("iunit_ua", 1)
    for name in ("iunit_v1p3_ua", "ibias_v1p3_ua", "iunit_v1p6_ua", "ibias_v1p6_ua", "iunit_v2p3_ua", "ibias_v2p3_ua"):
        r.above(name, 0)
    ibias, iunit = r.value("ibias_ua"), r.value("iunit_v2p0_ua")
    if ibias is not None:
        r.near("bias_ratio", ibias / PREDICTIONS["pred_bias_ua"], 1e-4)
    if iunit is not None:
        r.near("iunit_startup_ua", iunit, 0.01 * iunit)


def bias_stays_off(r):
    r.passes()
    r.above("iunit_ua", 1)
    r.below("iunit_startup_ua", 0.1)


def bias_cases():
    real = cells("bias", source=BIAS_MOS)
    return [
        Case("bias_startup", "bias", real, bias_starts),
        Case("bias_without_startup", "bias", cells("bias", source=BIAS_MOS, without_lines="XMS"), bias_stays_off),
        Case("bias_no_prediction", "bias", real, fails_early(), predictions=predictions(drop="pred_bias_ua")),
        Case("bias_letters_prediction", "bias", real, fails_early(), predictions=predictions(pred_bias_ua="nine")),
        Case("bias_no_cell", "bias", [], fails_early("unknown subckt")),
        Case("bias_cell_without_vbp", "bias", cells("bias", source=BIAS_MOS, without_pin=("bias", "VBP")),
             fails_early()),
    ]


# FLAGS

def flag_standin(on_mv, off_mv, iq_ua, leg_ff, vout_ff):
    return {"flag_on_offset_mv": on_mv, "flag_off_offset_mv": off_mv, "flag_iq_ua": iq_ua,
            "flag_leg_ff": leg_ff, "flag_vout_ff": vout_ff}


def flag_edges(fon_ps, foff_ps, iq_ua, leg_ff, vout_ff):
    # edge and window within the resolution of 9 halvings of the 200 ps span
    def check(r):
        r.passes()
        r.near("fon_edge_ps", fon_ps, 1)
        r.near("foff_edge_ps", foff_ps, 1)
        r.near("fon_window_ps", abs(fon_ps), 1.5)
        r.near("foff_window_ps", abs(foff_ps), 1.5)
        r.near("iq_vdda_ua", iq_ua, 0.01)
        r.near("kick_leg_fc", leg_ff * 2.0, 0.01)
        r.near("kick_vout_fc", vout_ff * 2.0, 0.01)
    return check


def flag_past_span(fon_end, foff_end):
    def check(r):
        r.passes()
        r.near("fon_edge_ps", 200 * fon_end, 1)
        r.near("foff_edge_ps", 200 * foff_end, 1)
        r.near("fon_window_ps", 200, 1)
        r.near("foff_window_ps", 200, 1)
    return check


def flag_cases():
    # At 1 V/ns an offset of 1 mV moves the edge of FON by 1 ps and that of FOFF by -1 ps.
    plain = cells("flag")
    regular = flag_standin(0, 0, 5, 1, 2)
    return [
        Case("flag_edges_on_early", "flag", plain, flag_edges(-195, 185, 5, 1, 2), flag_standin(-195, -185, 5, 1, 2)),
        Case("flag_edges_on_late", "flag", plain, flag_edges(185, -195, 10, 2, 1), flag_standin(185, 195, 10, 2, 1)),
        Case("flag_past_span_on_early", "flag", plain, flag_past_span(-1, 1), flag_standin(-205, -205, 5, 1, 2)),
        Case("flag_past_span_on_late", "flag", plain, flag_past_span(1, -1), flag_standin(205, 205, 5, 1, 2)),
        Case("flag_no_cell", "flag", [], fails_early("unknown subckt"), regular),
        Case("flag_cell_without_foff", "flag", cells("flag", without_pin=("flag", "FOFF")), fails_early(), regular),
        Case("flag_no_fc", "flag", plain, fails_early(), regular,
             corner={k: v for k, v in runner.CORNER.items() if k != "fc"}),
    ]


# RUNNER

def refused(call, text):
    try:
        call()
    except runner.RunnerError as error:
        return [] if text in str(error) else [f"refused with '{error}'"]
    return ["not refused"]


def figure_checks():
    problems = []
    result = runner.Result(0, "x = 1.5\ny = 1O5\nz = 3\nz = 4\n", "")
    result.near("x", 1.549, 0.05)
    result.above("x", 1.499)
    result.below("x", 1.501)
    if result.problems:
        problems.append(f"inside the tolerance: {result.problems}")

    past = [
        (lambda r: r.near("x", 1.551, 0.05), "not 1.551 +- 0.05"),
        (lambda r: r.above("x", 1.5), "not above"),
        (lambda r: r.below("x", 1.5), "not below"),
        (lambda r: r.value("y"), "y is no number"),
        (lambda r: r.value("z"), "z printed 2 times"),
        (lambda r: r.value("w"), "w printed 0 times"),
    ]
    for check, want in past:
        result.problems = []
        check(result)
        if not any(want in problem for problem in result.problems):
            problems.append(f"no '{want}' in {result.problems}")
    return problems


def runner_checks():
    with tempfile.TemporaryDirectory() as folder:
        nokit = os.path.join(folder, "nokit", "libs.tech", "ngspice")
        os.makedirs(nokit)
        open(os.path.join(nokit, ".spiceinit"), "w").close()
        deck = os.path.join(folder, "deck.sp")
        with open(deck, "w") as handle:
            handle.write("title\n.control\nop\n.endc\n.end\n")
        script = subprocess.run([sys.executable, os.path.abspath(__file__)], capture_output=True, text=True,
                                env={k: v for k, v in os.environ.items() if k != "PDK_ROOT"})
        return [
            ("runner_no_pdk_root", refused(lambda: runner.kit_root({}), "PDK_ROOT is not set")),
            ("runner_nokit", refused(lambda: runner.kit_root({"PDK_ROOT": folder}), "no ihp-sg13g2 under")),
            ("runner_no_ngspice", refused(lambda: runner.ngspice({"PATH": folder}), "ngspice is not on PATH")),
            ("runner_deck_on_all_threads", refused(lambda: runner.deck_text(deck, folder, runner.CORNER),
                                                   "has no 'set num_threads=1'")),
            ("runner_no_subckt", refused(lambda: runner.subckt(STANDIN, "swn"), "has no subckt swn")),
            ("runner_figures", figure_checks()),
            ("script_without_pdk_root", [] if script.returncode == 1 and "PDK_ROOT is not set" in script.stderr
             else [f"exit {script.returncode}, stderr '{script.stderr.strip()}'"]),
        ]


def main():
    try:
        runner.kit_root(os.environ)
        runner.ngspice(os.environ)
    except runner.RunnerError as error:
        print(f"test_benches: {error}", file=sys.stderr)
        return 1

    start = time.time()
    cases = cmp_cases() + dly_cases() + flag_cases() + bias_cases()
    only = sys.argv[1:]
    cases = [c for c in cases if not only or any(c.name.startswith(o) for o in only)]
    if not cases:
        print(f"test_benches: no case starts with {' or '.join(only)}", file=sys.stderr)
        return 1

    def go(case):
        result = runner.run(case.name, case.deck, case.cells, case.standin, case.predictions, case.corner)
        case.check(result)
        return case, result.problems

    def report(case, problems):
        if case.listed and problems:
            line = f"listed miss  {case.name}: {'; '.join(problems)}"
        elif case.listed:
            line = f"ok           {case.name} (listed as a miss, passes now)"
        elif problems:
            line = f"FAILED       {case.name}: {'; '.join(problems)}"
        else:
            line = f"ok           {case.name}"
        print(line, flush=True)
        return case.listed and bool(problems), not case.listed and bool(problems)

    outcomes = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for case, problems in pool.map(go, cases):
            outcomes.append(report(case, problems))
    if not only:
        for name, problems in runner_checks():
            outcomes.append(report(Case(name, None, None, None), problems))
    missed = sum(m for m, _ in outcomes)
    failed = sum(f for _, f in outcomes)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"test_benches: {len(outcomes) - failed - missed} ok, {failed} failed, {missed} listed misses; "
          f"wall {time.time() - start:.1f} s, CPU of the runs {used.ru_utime + used.ru_stime:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
