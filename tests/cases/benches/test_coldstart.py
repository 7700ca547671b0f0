#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", "..", ".."))
KIT = "ihp-sg13g2"
BENCH_FILES = ("coldstart.py", "steady.sp", "coldstart.sp")
TIMEOUT_S = 30

# CANNED FIGURES in the form that ngspice prints them
WARM = {"td_a": 8, "pw_a": 5, "td_b": 6, "pw_b": 8, "pred_td": 8, "pred_pw": 5, "search_settled": 1,
        "pce_pct": 71.3, "vout_v": 2.12}
COLD = {"cold_td_a": 9, "cold_pw_a": 4, "cold_td_b": 7, "cold_pw_b": 6, "cold_settled": 1, "vout_first": 0,
        "run_ns": 2200, "vout_cold_v": 2.10, "t90_ns": 812.5}
HAND_REACH_PCT = 99.06     # 2.10 V over 2.12 V
RUN_NS = 2200
# ngspice-45 prints the first line on stdout and the second on stderr when the output stays short of 90 %
T90_FAILED = " meas tran t90 when v(out)=1.908000e+00 rise=1 failed!"
T90_ERROR = "Error: measure  t90  when(WHEN) : out of interval"

FAKE_NGSPICE = """#!/bin/sh
deck=$(basename "$2" .sp)
cat "{canned}/$deck.out"
cat "{canned}/$deck.err" >&2
exit "$(cat "{canned}/$deck.rc")"
"""


def printed(figures, drop=(), **change):
    lines = []
    for name, value in dict(figures, **change).items():
        if name in drop or value is None:
            continue
        lines.append(f"{name} = {value:.6e}" if isinstance(value, (int, float)) else f"{name} = {value}")
    return lines


def warm_output(drop=(), **change):
    return "\n".join(["", "No. of Data Rows : 51234"] + printed(WARM, drop, **change)) + "\n"


def cold_output(drop=(), **change):
    figures = dict(COLD, **change)
    lines = ["", "No. of Data Rows : 44012"]
    lines += printed({k: v for k, v in figures.items() if k not in ("vout_cold_v", "t90_ns")}, drop)
    if "vout_cold_v" not in drop:
        vout = figures["vout_cold_v"]
        shown = f"{vout:.6e}" if isinstance(vout, float) else vout
        lines.append(f"vout_cold           =  {shown} from=  2.130556e-06 to=  2.200000e-06")
    lines += printed({"vout_cold_v": figures["vout_cold_v"]}, drop)
    if figures["t90_ns"] is None:
        lines.append(T90_FAILED)
    else:
        lines += printed({"t90_ns": figures["t90_ns"]}, drop)
    return "\n".join(lines) + "\n"


# ONE RUN OF THE SCRIPT

class Run:
    def __init__(self, done, signoff, project, header, netlist):
        self.rc = done.returncode
        self.out = done.stdout
        self.err = done.stderr
        self.signoff = signoff
        self.project = project
        self.header = header
        self.netlist = netlist
        self.figures = {}
        for found in re.finditer(r"^(\w+) = (\S+)$", done.stdout, re.M):
            self.figures[found.group(1)] = found.group(2)
        self.problems = []

    def value(self, name):
        if name not in self.figures:
            self.problems.append(f"no {name}")
            return None
        try:
            return float(self.figures[name])
        except ValueError:
            self.problems.append(f"{name} = {self.figures[name]} is no number")
            return None

    def near(self, name, want, tolerance):
        got = self.value(name)
        if got is not None and abs(got - want) > tolerance:
            self.problems.append(f"{name} = {got:g}, not {want:g} +- {tolerance:g}")

    def passes(self):
        if self.rc != 0:
            self.problems.append(f"exit {self.rc}: {self.err.strip()}")

    def fails(self, message=None):
        if self.rc != 1:
            self.problems.append(f"exit {self.rc}, not 1")
        if "reach_pct" in self.figures:
            self.problems.append("reach_pct printed")
        if message and message not in self.err:
            self.problems.append(f"no '{message}' in '{self.err.strip()}'")

    def says(self, text):
        if text not in self.out:
            self.problems.append(f"no '{text}'")

    def never_says(self, text):
        if text in self.out:
            self.problems.append(f"'{text}' printed")


def bench(folder, warm, cold, warm_err="", cold_err="", warm_rc=0, cold_rc=0, unset=(), extra=None):
    """benches/coldstart.py run from a copy of the project, with a fake ngspice that prints the canned text."""
    project = os.path.join(folder, "project")
    os.makedirs(os.path.join(project, "benches"))
    for name in BENCH_FILES:
        shutil.copy(os.path.join(ROOT, "benches", name), os.path.join(project, "benches", name))

    canned = os.path.join(folder, "canned")
    os.makedirs(canned)
    for deck, out, err, rc in (("steady", warm, warm_err, warm_rc), ("coldstart", cold, cold_err, cold_rc)):
        for suffix, text in (("out", out), ("err", err), ("rc", str(rc))):
            with open(os.path.join(canned, f"{deck}.{suffix}"), "w") as handle:
                handle.write(text)
    fake = os.path.join(folder, "bin")
    os.makedirs(fake)
    with open(os.path.join(fake, "ngspice"), "w") as handle:
        handle.write(FAKE_NGSPICE.format(canned=canned))
    os.chmod(os.path.join(fake, "ngspice"), 0o755)

    pdk = os.path.join(folder, "pdk")
    spiceinit = os.path.join(pdk, KIT, "libs.tech", "ngspice")
    os.makedirs(spiceinit)
    with open(os.path.join(spiceinit, ".spiceinit"), "w") as handle:
        handle.write("set ngbehavior=hsa\n")

    header = os.path.join(folder, "header.sp")
    with open(header, "w") as handle:
        handle.write(f"* run at tt, 2 V, 27 C\n.lib {spiceinit}/models/cornerMOShv.lib mos_tt\n"
                     ".param vdd=2.0 fc=144000000.0 vamp=2.5 rsrc=20 rload=2000 mos=0\n")
    netlist = os.path.join(folder, "cells.spice")
    with open(netlist, "w") as handle:
        handle.write(".subckt rect144 rfp rfn vout\n.ends rect144\n")
    signoff = os.path.join(folder, "signoff")
    os.makedirs(signoff)

    env = dict(os.environ, PATH=fake + os.pathsep + os.environ.get("PATH", ""), PDK_ROOT=pdk,
               SIGNOFF_DIR=signoff, SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist)
    for name in unset:
        env.pop(name, None)
    env.update(extra or {})
    done = subprocess.run([sys.executable, os.path.join("benches", "coldstart.py")], cwd=project, env=env,
                          capture_output=True, text=True, timeout=TIMEOUT_S)
    return Run(done, signoff, project, header, netlist)


# CHECKS

def settled(r):
    r.passes()
    r.near("reach_pct", HAND_REACH_PCT, 0.005)
    r.near("t90_ns", COLD["t90_ns"], 1e-3)
    r.near("vout_warm_v", WARM["vout_v"], 1e-6)
    r.near("vout_cold_v", COLD["vout_cold_v"], 1e-6)
    for name in ("td_a", "pw_a", "td_b", "pw_b"):
        r.near(f"warm_{name}", WARM[name], 0)
        r.near(f"cold_{name}", COLD[f"cold_{name}"], 0)
    r.near("cold_settled", 1, 0)
    r.never_says("did not settle")
    r.never_says("did not reach 90 %")


def reach(want, at_least):
    def check(r):
        r.passes()
        r.near("reach_pct", want, 0.005)
        got = r.value("reach_pct")
        if got is not None and (got >= 95) != at_least:
            r.problems.append(f"reach_pct = {got:g} on the wrong side of 95")
    return check


def unsettled(warm, cold):
    def check(r):
        r.passes()
        r.near("reach_pct", 0, 0)
        r.says(f"the search did not settle (steady run {warm}, cold run {cold})")
    return check


def t90_missing(r):
    r.passes()
    r.near("reach_pct", HAND_REACH_PCT, 0.005)
    r.says("did not reach 90 % of 2.1200 V")
    got = r.value("t90_ns")
    if got is not None and got != 1e6:
        r.problems.append(f"t90_ns = {got:g}, not the 1 ms that no row passes")
    if got is not None and got <= 2000:
        r.problems.append(f"t90_ns = {got:g} passes the row t90_ns <= 2000")


def refused(message=None):
    def check(r):
        r.fails(message)
    return check


def written_decks(r):
    r.passes()
    header = open(r.header).read()
    for sub, deck, change in (("warm", "steady", None), ("cold", "coldstart", ("vout_warm", repr(WARM["vout_v"])))):
        path = os.path.join(r.signoff, sub, f"{deck}.sp")
        if not os.path.isfile(os.path.join(r.signoff, sub, ".spiceinit")):
            r.problems.append(f"no .spiceinit beside {sub}/{deck}.sp")
        if not os.path.isfile(path):
            r.problems.append(f"no {sub}/{deck}.sp")
            continue
        text = open(path).read()
        source = open(os.path.join(ROOT, "benches", f"{deck}.sp")).read()
        title, body = source.split("\n", 1)
        if not text.startswith(header):
            r.problems.append(f"{deck}.sp does not start with the header")
            continue
        rest = text[len(header):].lstrip("\n")
        include = f".include {r.netlist}\n"
        if not rest.startswith(include):
            r.problems.append(f"{deck}.sp has no '{include.strip()}' after the header")
            continue
        rest = rest[len(include):]
        if title in rest:
            r.problems.append(f"{deck}.sp keeps its title line")
        if "$ROOT" in rest:
            r.problems.append(f"{deck}.sp keeps $ROOT")
        if f'"{r.project}/build/rect144/' not in rest:
            r.problems.append(f"{deck}.sp does not name the controller under {r.project}")
        want = body.replace("$ROOT", r.project)
        if change:
            name, value = change
            lines = [line for line in rest.splitlines() if line.startswith(".param") and f" {name}=" in line]
            if len(lines) != 1 or not lines[0].endswith(f" {name}={value}"):
                r.problems.append(f"{deck}.sp sets {name} in {lines}, not to {value}")
            want = re.sub(rf"^(\.param .* {name}=)\S+", lambda m: m.group(1) + value, want, flags=re.M)
        if rest != want:
            r.problems.append(f"{deck}.sp differs from benches/{deck}.sp in more than the header, $ROOT and .param")


def reset_codes(td, pw):
    def check(r):
        r.passes()
        path = os.path.join(r.signoff, "cold", "coldstart.sp")
        lines = [line for line in open(path).read().splitlines() if line.startswith(".param") and " cold_td=" in f" {line}"]
        if len(lines) != 1 or f"cold_td={td} " not in lines[0] + " " or f"cold_pw={pw} " not in lines[0] + " ":
            r.problems.append(f"the cold deck sets {lines}, not cold_td={td} and cold_pw={pw}")
    return check


# CASES

class Case:
    def __init__(self, name, check, warm=None, cold=None, listed=None, **options):
        self.name = name
        self.check = check
        self.warm = warm_output() if warm is None else warm
        self.cold = cold_output() if cold is None else cold
        self.listed = listed
        self.options = options


def cases():
    warm = WARM["vout_v"]
    return [
        Case("settled", settled),
        Case("reach_below_95", reach(94.9, False), cold=cold_output(vout_cold_v=0.949 * warm)),
        Case("reach_above_95", reach(95.1, True), cold=cold_output(vout_cold_v=0.951 * warm)),
        Case("warm_not_settled", unsettled(0, 1), warm=warm_output(search_settled=0)),
        Case("cold_not_settled", unsettled(1, 0), cold=cold_output(cold_settled=0)),
        Case("t90_not_reached", t90_missing, cold=cold_output(t90_ns=None), cold_err=T90_ERROR + "\n"),
        # A run of 140 periods that never reaches 90 % must not pass the row of 2000 ns with its length
        Case("t90_not_reached_short_run", t90_missing, cold=cold_output(t90_ns=None, run_ns=972.2),
             cold_err=T90_ERROR + "\n"),
        Case("cold_starts_high", refused("not at 0 V"), cold=cold_output(vout_first=0.2)),
        Case("warm_no_vout", refused("the steady run printed no vout_v"), warm=warm_output(drop=("vout_v",))),
        Case("cold_no_settled", refused("the cold run printed no cold_settled"),
             cold=cold_output(drop=("cold_settled",))),
        Case("cold_no_run_ns", refused("the cold run printed no run_ns"), cold=cold_output(drop=("run_ns",))),
        Case("warm_error_line", refused("steady.sp: Error: no such vector v(settled)"),
             warm_err="Error: no such vector v(settled)\n"),
        Case("cold_error_line", refused("coldstart.sp: Error: measure  vout_cold"),
             cold_err="Error: measure  vout_cold  from(FROM) : out of interval\n"),
        Case("cold_error_beside_t90", refused("coldstart.sp: Error: measure  vout_cold"),
             cold=cold_output(t90_ns=None),
             cold_err=T90_ERROR + "\nError: measure  vout_cold  from(FROM) : out of interval\n"),
        Case("warm_exit_1", refused("ngspice ended with 1 on steady.sp"), warm_rc=1),
        Case("cold_exit_1", refused("ngspice ended with 1 on coldstart.sp"), cold_rc=1),
        Case("no_header", refused("SIGNOFF_HEADER is not set"), unset=("SIGNOFF_HEADER",)),
        Case("no_pdk_root", refused("PDK_ROOT is not set"), unset=("PDK_ROOT",)),
        # A value with trailing letters does not match the figure pattern and reads as missing. One with
        # two points matches it, and float() stops the script with a traceback that names the value.
        Case("garbled_letters", refused("the steady run printed no vout_v"), warm=warm_output(vout_v="2.1x")),
        Case("garbled_two_points", refused("2.1.0"), cold=cold_output(vout_cold_v="2.1.0")),
        Case("written_decks", written_decks),
        Case("reset_codes_from_parameters", reset_codes(2, 13), extra={"SIGNOFF_COLD_TD": "2", "SIGNOFF_COLD_PW": "13"}),
        Case("reset_code_one_past_the_range", refused("cold_pw = 16 is not a code from 0 to 15"),
             extra={"SIGNOFF_COLD_PW": "16"}),
        Case("reset_code_garbled", refused("cold_td = 3x is not a code from 0 to 15"), extra={"SIGNOFF_COLD_TD": "3x"}),
        # signoff sim --at writes a parameter as a float
        Case("reset_code_as_a_float", reset_codes(0, 3), extra={"SIGNOFF_COLD_PW": "3.0"}),
        Case("reset_code_between_codes", refused("cold_pw = 2.5 is not a code from 0 to 15"), extra={"SIGNOFF_COLD_PW": "2.5"}),
    ]


def run_case(case):
    with tempfile.TemporaryDirectory() as folder:
        r = bench(os.path.realpath(folder), case.warm, case.cold, **case.options)
        case.check(r)
        return r.problems


def main():
    start = time.time()
    chosen = cases()
    only = sys.argv[1:]
    chosen = [c for c in chosen if not only or any(c.name.startswith(o) for o in only)]
    if not chosen:
        print(f"test_coldstart: no case starts with {' or '.join(only)}", file=sys.stderr)
        return 1

    missed = failed = 0
    for case in chosen:
        problems = run_case(case)
        if case.listed and problems:
            line = f"listed miss  {case.name}: {'; '.join(problems)} ({case.listed})"
            missed += 1
        elif case.listed:
            line = f"ok           {case.name} (listed as a miss, passes now)"
        elif problems:
            line = f"FAILED       {case.name}: {'; '.join(problems)}"
            failed += 1
        else:
            line = f"ok           {case.name}"
        print(line, flush=True)

    print(f"test_coldstart: {len(chosen) - failed - missed} ok, {failed} failed, {missed} listed misses; "
          f"wall {time.time() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
