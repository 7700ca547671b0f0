#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
CONTROLLER = os.path.join(ROOT, "benches", "steady_ctrl.v")
TESTBENCH = os.path.join(HERE, "ctrl_tb.v")
CYCLES = 30
CADENCE = 3
TIMEOUT_S = 20
JOBS = 2

CODE = r"(\d+|x|z)"
END = re.compile(rf"end: settled {CODE}, leg A td {CODE} pw {CODE}, leg B td {CODE} pw {CODE}")
SEARCH = re.compile(r"search: period (\d+), leg A td (\d+) stop (\d+) \(early [01x], late [01x]\), "
                    r"leg B td (\d+) stop (\d+) \(early [01x], late [01x]\)")


class ControlError(Exception):
    pass


def tools(path):
    missing = [name for name in ("iverilog", "vvp") if shutil.which(name, path=path) is None]
    if missing:
        raise ControlError(f"{' and '.join(missing)} not on PATH; the controller's tests compile with "
                           "iverilog and run with vvp")


# PARSING

def end_line(text):
    """settled and the held codes, as printed by the testbench; an x or z bit reads as None."""
    lines = [line for line in text.splitlines() if line.startswith("end:")]
    if not lines:
        raise ControlError("no end: line")
    if len(lines) > 1:
        raise ControlError(f"{len(lines)} end: lines")
    match = END.fullmatch(lines[0].strip())
    if not match:
        raise ControlError(f"end: line unparsable: '{lines[0].strip()}'")
    values = [int(v) if v.isdigit() else None for v in match.groups()]
    return dict(zip(("settled", "td_a", "pw_a", "td_b", "pw_b"), values))


def search_lines(text):
    """Each decision's codes: (period, td A, stop A, td B, stop B)."""
    out = []
    for line in text.splitlines():
        if line.startswith("search:"):
            match = SEARCH.fullmatch(line.strip())
            if not match:
                raise ControlError(f"search: line unparsable: '{line.strip()}'")
            out.append(tuple(int(v) for v in match.groups()))
    return out


def shown(value):
    return "x" if value is None else str(value)


# CASES

class Case:
    def __init__(self, name, targets, settled=None, codes=None, parameters=None, plant=None, first=None,
                 check=None, listed=None, start=(8, 6)):
        self.name = name
        self.targets = targets          # on_a, off_a, on_b, off_b
        self.settled = settled
        self.codes = codes              # td_a, pw_a, td_b, pw_b once held
        self.parameters = parameters or {}
        self.plant = plant
        self.first = first              # td_a, stop_a, td_b, stop_b after the first decision
        self.check = check
        self.listed = listed            # why a listed miss fails
        self.start = start              # TD and PW on the start pins, a number or a string of 4 bits


def held(on_a, off_a, on_b, off_b):
    """The latest turn-on that is not early and the earliest turn-off that is not late."""
    return on_a, off_a - on_a, on_b, off_b - on_b


def both(on, off):
    return on, off, on, off


def no_end_line(run):
    try:
        end_line(run.stdout)
    except ControlError as error:
        return [] if "no end: line" in str(error) else [str(error)]
    return ["an end: line was printed"]


def undefined_start(run):
    """Start pins with x or z bits: named, and never settled."""
    problems = [] if "error: start codes" in run.stdout else ["no 'error: start codes' line"]
    try:
        end = end_line(run.stdout)
    except ControlError as error:
        return problems + [str(error)]
    if end["settled"] != 0:
        problems.append(f"settled {shown(end['settled'])}, expected 0")
    return problems


PLANT_MISS = ("every decision moves each code, so flags that flip on every decision look exactly like a code "
              "that sits at the boundary")


def cases():
    return [
        # converges
        Case("converges_from_below", both(9, 13), 1, held(*both(9, 13)), start=(2, 3), first=(6, 9, 6, 9)),
        Case("converges_from_above", both(6, 10), 1, held(*both(6, 10)), start=(13, 2), first=(9, 11, 9, 11)),
        Case("converges_td_below_stop_above", both(11, 12), 1, held(*both(11, 12)), start=(5, 12)),
        Case("converges_from_predicted_reset", (5, 9, 11, 14), 1, held(5, 9, 11, 14)),

        # unequal legs
        Case("legs_a_low_b_high", (3, 6, 12, 20), 1, held(3, 6, 12, 20)),
        Case("legs_a_high_b_low", (12, 20, 3, 6), 1, held(12, 20, 3, 6)),

        # oscillates
        Case("flags_every_other_decision", both(4, 9), 0, plant="alternate", listed=PLANT_MISS),
        Case("target_moves_3_codes_each_decision", (4, 9, 6, 13), 0, plant="moving", listed=PLANT_MISS),
        Case("flags_in_pairs_of_decisions", both(4, 9), 0, plant="pairs",
             listed="a code that moves one way for two decisions and back for one spans 2 codes over the "
                    "window, which SPREAD = 2 accepts as settled"),
        Case("flags_on_odd_periods", both(4, 9), 0, plant="odd"),

        # runs out of steps
        Case("on_above_range", both(17, 22), 0),
        Case("pw_negative", both(8, 6), 0),
        Case("off_below_zero", both(4, -2), 0),
        Case("far_from_reset_in_9_cycles", both(15, 29), 0, parameters={"CYCLES": 9}, start=(0, 0)),
        Case("far_from_reset_in_6_cycles", both(15, 29), 0, parameters={"CYCLES": 6}, start=(0, 0)),

        # TD 15 and PW 0 are settled from the flags on both sides of them. TD 0 and PW 15 can only be
        # confirmed by pushing past the end of the range, which the hold counts as a clip.
        Case("on_at_top", both(15, 20), 1, held(*both(15, 20))),
        Case("pw_zero", both(13, 13), 1, held(*both(13, 13))),
        Case("on_at_bottom_is_clipped", both(0, 6), 0),
        Case("pw_fifteen_is_clipped", both(4, 19), 0),
        Case("pw_fourteen", both(4, 18), 1, held(*both(4, 18))),

        # flags that never rise
        Case("flags_held_high", both(6, 10), 0, (0, 15, 0, 15), plant="high"),
        Case("flags_stuck_low", both(6, 10), 0, (0, 15, 0, 15), plant="low"),
        Case("flags_floating", both(6, 10), 0, (0, 15, 0, 15), plant="z"),
        # The flags fall when wanted and rise only in periods that the controller does not read, so
        # the first decision moves TD down and the end code up, as with no flag at all
        Case("flags_fall_only", both(6, 10), 0, (0, 15, 0, 15), plant="falling", first=(4, 18, 4, 18)),

        # start codes
        # From start codes 3 and 9, and 12 and 1, with targets that sit at neither, so that the first
        # decision shows the start
        Case("start_low_td_high_pw", both(6, 10), 1, held(*both(6, 10)), first=(7, 8, 7, 8), start=(3, 9)),
        Case("start_high_td_low_pw", both(6, 10), 1, held(*both(6, 10)), first=(8, 9, 8, 9), start=(12, 1)),
        Case("start_at_ends", both(5, 19), 1, held(*both(5, 19)), first=(11, 26, 11, 26), start=(15, 15)),
        Case("start_pins_x", both(5, 9), check=undefined_start, start=("1x00", "0110")),
        Case("start_pins_z", both(5, 9), check=undefined_start, start=("1000", "z110")),
        Case("start_missing", both(5, 9), check=no_end_line, start=None),

        # limits and garbled inputs
        # From the reset codes 8 and 6 the window of targets 5 and 9 first holds on the fifth decision,
        # with the turn-off one code early, which a span of 2 allows
        Case("found_on_last_decision", both(5, 9), 1, held(*both(5, 8)), {"CYCLES": 15}),
        Case("found_one_decision_late", both(5, 9), 0, parameters={"CYCLES": 12}),
        Case("flag_pulses_x", (5, 9, 11, 14), 1, held(5, 9, 11, 14), plant="xpulse"),
        Case("targets_missing", None, check=no_end_line),
        Case("plant_unknown", both(5, 9), plant="nosuch", check=no_end_line),
    ]


def run_case(case, folder):
    binary = os.path.join(folder, case.name)
    compile_args = ["iverilog", "-o", binary]
    for key, value in case.parameters.items():
        compile_args += ["-P", f"steady_ctrl.{key}={value}"]
    built = subprocess.run(compile_args + [TESTBENCH, CONTROLLER], capture_output=True, text=True,
                           timeout=TIMEOUT_S)
    if built.returncode != 0:
        return [f"iverilog exit {built.returncode}: {built.stderr.strip()}"]

    plusargs = []
    if case.targets is not None:
        plusargs = [f"+{k}={v}" for k, v in zip(("on_a", "off_a", "on_b", "off_b"), case.targets)]
    if case.start is not None:
        plusargs += [f"+{k}={v:04b}" if isinstance(v, int) else f"+{k}={v}" for k, v in zip(("td_start", "pw_start"),
                                                                                           case.start)]
    if case.plant:
        plusargs.append(f"+plant={case.plant}")
    run = subprocess.run(["vvp", "-n", binary] + plusargs, capture_output=True, text=True, timeout=TIMEOUT_S)
    if case.check:
        return case.check(run)
    if run.returncode != 0:
        return [f"vvp exit {run.returncode}: {run.stderr.strip()}"]
    return judge(case, run.stdout)


def judge(case, text):
    try:
        end = end_line(text)
        decisions = search_lines(text)
    except ControlError as error:
        return [str(error)]

    problems = []
    cycles = int(case.parameters.get("CYCLES", CYCLES))
    if len(decisions) != cycles // CADENCE:
        problems.append(f"{len(decisions)} search: lines, expected {cycles // CADENCE}")
    if case.first is not None and decisions and decisions[0][1:] != case.first:
        problems.append("first decision leg A td {} stop {}, leg B td {} stop {}".format(*decisions[0][1:])
                        + ", expected leg A td {} stop {}, leg B td {} stop {}".format(*case.first))
    if end["settled"] != case.settled:
        problems.append(f"settled {shown(end['settled'])}, expected {case.settled}")
    got = (end["td_a"], end["pw_a"], end["td_b"], end["pw_b"])
    if case.codes is not None and got != case.codes:
        problems.append("held leg A td {} pw {}, leg B td {} pw {}".format(*map(shown, got))
                        + ", expected leg A td {} pw {}, leg B td {} pw {}".format(*case.codes))
    elif case.codes is None and None in got:
        problems.append("held leg A td {} pw {}, leg B td {} pw {}".format(*map(shown, got)))
    return problems


# RUNNER AND BUILD CHECKS

def refused(text, wanted):
    try:
        end_line(text)
    except ControlError as error:
        return [] if wanted in str(error) else [f"refused with '{error}'"]
    return ["accepted"]


def without_tools(keep):
    """This runner with only the named tools on PATH must stop before any case."""
    with tempfile.TemporaryDirectory() as folder:
        for name in keep:
            os.symlink(shutil.which(name), os.path.join(folder, name))
        run = subprocess.run([sys.executable, os.path.abspath(__file__)], capture_output=True, text=True,
                             env=dict(os.environ, PATH=folder), timeout=TIMEOUT_S)
    missing = {"iverilog", "vvp"} - set(keep)
    if run.returncode == 0 or not all(name in run.stderr for name in missing):
        return [f"exit {run.returncode}, stderr '{run.stderr.strip()}'"]
    return []


def emit(with_iverilog):
    """make emit builds both controllers, and stops when iverilog is missing."""
    make = shutil.which("make")
    if make is None:
        return ["make not on PATH"]
    with tempfile.TemporaryDirectory() as folder:
        build = os.path.join(folder, "build")
        os.makedirs(os.path.join(build, "rect144"))
        path = os.environ.get("PATH", "")
        if not with_iverilog:
            path = os.path.join(folder, "bin")
            os.makedirs(path)
            for name in ("true", "mv"):
                os.symlink(shutil.which(name), os.path.join(path, name))
        run = subprocess.run([make, "-s", "-o", "size", "POWRIX=true", f"BUILD={build}", "emit"], cwd=ROOT,
                             capture_output=True, text=True, timeout=TIMEOUT_S, env=dict(os.environ, PATH=path))
        built = [name for name in ("steady_ctrl", "coldstart_ctrl") if os.path.exists(os.path.join(build, "rect144", name))]
    if with_iverilog and (run.returncode != 0 or len(built) != 2):
        return [f"make emit exit {run.returncode}, built {built}, stderr '{run.stderr.strip()}'"]
    if not with_iverilog and (run.returncode == 0 or built):
        return [f"make emit exit {run.returncode} and built {built} without iverilog"]
    return []


def runner_checks():
    end = "end: settled 1, leg A td 5 pw 4, leg B td 11 pw 3"
    return [
        ("runner_end_absent", refused("search: period 3\n", "no end: line"), None),
        ("runner_end_garbled", refused(end.replace("td 5", "td five"), "unparsable"), None),
        ("runner_end_cut_short", refused(end[:30], "unparsable"), None),
        ("runner_end_twice", refused(end + "\n" + end, "2 end: lines"), None),
        ("runner_end_parsed", [] if end_line(end) == dict(settled=1, td_a=5, pw_a=4, td_b=11, pw_b=3)
         else [f"parsed {end_line(end)}"], None),
        ("runner_without_iverilog", without_tools(["vvp"]), None),
        ("runner_without_vvp", without_tools(["iverilog"]), None),
        ("emit_builds_both_controllers", emit(True), None),
        ("emit_without_iverilog", emit(False), None),
    ]


def main():
    try:
        tools(os.environ.get("PATH", ""))
    except ControlError as error:
        print(f"test_ctrl: {error}", file=sys.stderr)
        return 1

    start = time.time()
    chosen = cases()
    only = sys.argv[1:]
    chosen = [c for c in chosen if not only or any(c.name.startswith(o) for o in only)]
    if not chosen:
        print(f"test_ctrl: no case starts with {' or '.join(only)}", file=sys.stderr)
        return 1

    def report(name, problems, listed):
        if listed and problems:
            line = f"listed miss  {name}: {'; '.join(problems)} ({listed})"
        elif listed:
            line = f"ok           {name} (listed as a miss, passes now)"
        elif problems:
            line = f"FAILED       {name}: {'; '.join(problems)}"
        else:
            line = f"ok           {name}"
        print(line, flush=True)
        return bool(listed) and bool(problems), not listed and bool(problems)

    outcomes = []
    with tempfile.TemporaryDirectory() as folder:
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            for case, problems in zip(chosen, pool.map(lambda c: run_case(c, folder), chosen)):
                outcomes.append(report(case.name, problems, case.listed))
    if not only:
        for name, problems, listed in runner_checks():
            outcomes.append(report(name, problems, listed))
    missed = sum(m for m, _ in outcomes)
    failed = sum(f for _, f in outcomes)

    print(f"test_ctrl: {len(outcomes) - failed - missed} ok, {failed} failed, {missed} listed misses; "
          f"wall {time.time() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
