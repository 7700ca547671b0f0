#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
TIMEOUT_S = 30

# CANNED LINES in the form that signoff sim prints them
REACHED = "held ff_m20: t_end_ns=347.22, t_stop_ns=347.22, vout_end=2.1594"
STOPPED = ("held ff_m20: ngspice: doAnalyses: TRAN:  Timestep too small; time = 3.27678e-07, timestep = 6.25e-23: "
           "trouble with node \"sp\", tran simulation(s) aborted and 1 more; see build/sim/held/spec/held/ff_m20/run.log")
TAIL = "Not a sign-off. Schematic of rect144; runs in build/sim/held_ff_m20_25p/spec"

FAKE_SIGNOFF = """#!/bin/sh
echo "$@" > "{tree}/signoff.args"
cat "{tree}/canned.out"
exit "$(cat "{tree}/canned.rc")"
"""


class Case:
    def __init__(self, name, out, rc, check, args=(), setup=None, signoff=True):
        self.name = name
        self.out = out
        self.rc = rc
        self.check = check
        self.args = list(args)
        self.setup = setup
        self.signoff = signoff


# ONE RUN OF THE SCRIPT in a tree of its own, with a fake signoff

def run_case(case):
    tree = tempfile.mkdtemp(prefix="held_test_")
    try:
        os.makedirs(os.path.join(tree, "tests", "cases", "held"))
        for name in ("run.sh", "held.sp"):
            shutil.copy(os.path.join(HERE, name), os.path.join(tree, "tests", "cases", "held", name))
        os.makedirs(os.path.join(tree, "signoff"))
        with open(os.path.join(tree, "signoff", "rect144.toml"), "w") as handle:
            handle.write('include = "signoff/rect144.limits.toml"\n')
        os.makedirs(os.path.join(tree, "build", "rect144"))
        for name in ("rect144.spice", "predicted.spice"):
            with open(os.path.join(tree, "build", "rect144", name), "w") as handle:
                handle.write("* stand-in\n")
        with open(os.path.join(tree, "canned.out"), "w") as handle:
            handle.write(case.out)
        with open(os.path.join(tree, "canned.rc"), "w") as handle:
            handle.write(str(case.rc))
        fake = os.path.join(tree, "fake_signoff")
        with open(fake, "w") as handle:
            handle.write(FAKE_SIGNOFF.format(tree=tree))
        os.chmod(fake, 0o755)
        if case.setup:
            case.setup(tree)
        env = dict(os.environ, SIGNOFF=fake if case.signoff else os.path.join(tree, "no_such_signoff"))
        done = subprocess.run(["bash", os.path.join(tree, "tests", "cases", "held", "run.sh")] + case.args,
                              capture_output=True, text=True, env=env, timeout=TIMEOUT_S)
        return case.check(done, tree)
    finally:
        shutil.rmtree(tree, ignore_errors=True)


# CHECKS

def passes_saying(text):
    def check(done, tree):
        problems = []
        if done.returncode != 0:
            problems.append(f"exit {done.returncode}: {done.stderr.strip()}")
        if text not in done.stdout:
            problems.append(f"stdout does not say '{text}': {done.stdout.strip()}")
        return problems
    return check


def fails_saying(text, code=1):
    def check(done, tree):
        problems = []
        if done.returncode != code:
            problems.append(f"exit {done.returncode}, not {code}")
        if text not in done.stdout + done.stderr:
            problems.append(f"output does not say '{text}': {(done.stdout + done.stderr).strip()}")
        return problems
    return check


def runs_the_step(step, corner):
    def check(done, tree):
        problems = passes_saying("reached")(done, tree)
        deck = os.path.join(tree, "build", "held", f"held_{step}.sp")
        config = os.path.join(tree, "build", "held", f"held_{step}.toml")
        if not os.path.exists(deck) or f".param periods=50 max_step={step}\n" not in open(deck).read():
            problems.append(f"{deck} does not set max_step={step}")
        if not os.path.exists(config) or f'deck = "build/held/held_{step}.sp"' not in open(config).read():
            problems.append(f"{config} has no bench entry for the deck")
        args = open(os.path.join(tree, "signoff.args")).read().split()
        for word in ("sim", "held", corner, "--samples", "0", "-j", "1"):
            if word not in args:
                problems.append(f"signoff was called without {word}: {' '.join(args)}")
        return problems
    return check


def drop_param_line(tree):
    deck = os.path.join(tree, "tests", "cases", "held", "held.sp")
    text = open(deck).read().replace(".param periods=50 max_step=25p\n", ".param periods=50\n")
    with open(deck, "w") as handle:
        handle.write(text)


def drop_view(tree):
    os.remove(os.path.join(tree, "build", "rect144", "rect144.spice"))


def cases():
    short = REACHED.replace("t_end_ns=347.22", "t_end_ns=347.21")
    long = REACHED.replace("t_end_ns=347.22", "t_end_ns=347.23")
    return [
        Case("reached", REACHED + "\n" + TAIL + "\n", 0, passes_saying("reached 347.22 ns of 347.22 ns")),
        Case("reached_past_t_stop", long + "\n", 0, passes_saying("reached 347.23 ns of 347.22 ns")),
        Case("step_and_corner", REACHED.replace("ff_m20", "tt_27") + "\n", 0, runs_the_step("50p", "tt_27"),
             args=["tt_27", "50p"]),
        Case("short_of_t_stop", short + "\n", 0, fails_saying("stopped at 347.21 ns of 347.22 ns")),
        Case("timestep_too_small", STOPPED + "\n" + TAIL + "\n", 1, fails_saying("Timestep too small")),
        Case("garbled_end", REACHED.replace("t_end_ns=347.22", "t_end_ns=abc") + "\n", 0,
             fails_saying("printed no number")),
        Case("garbled_stop", REACHED.replace("t_stop_ns=347.22", "t_stop_ns=3.4.7") + "\n", 0,
             fails_saying("printed no number")),
        Case("no_t_stop", REACHED.replace("t_stop_ns=347.22, ", "") + "\n", 0, fails_saying("printed no number")),
        Case("no_result", TAIL + "\n", 0, fails_saying("printed no result")),
        Case("no_signoff", REACHED + "\n", 0, fails_saying("is not on PATH"), signoff=False),
        Case("no_view", REACHED + "\n", 0, fails_saying("rect144.spice is missing"), setup=drop_view),
        Case("no_param_line", REACHED + "\n", 0, fails_saying("has no single line"), setup=drop_param_line),
        Case("unknown_corner", REACHED + "\n", 0, fails_saying("corner must be", 2), args=["nokit_27"]),
        Case("fractional_step", REACHED + "\n", 0, fails_saying("STEP must be", 2), args=["ff_m20", "2.5e-11"]),
    ]


def main():
    start = time.time()
    chosen = cases()
    failed = 0
    for case in chosen:
        problems = run_case(case)
        if problems:
            print(f"FAILED       {case.name}: {'; '.join(problems)}", flush=True)
            failed += 1
        else:
            print(f"ok           {case.name}", flush=True)
    print(f"test_run: {len(chosen) - failed} ok, {failed} failed; wall {time.time() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
