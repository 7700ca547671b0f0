#!/usr/bin/env python3
"""Usage: compare.py CORNER SEARCH.csv TD PW [--powrix PATH]"""
import argparse
import csv
import json
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", "..", ".."))

# Figure of the stand-in and the prediction of sized.json it stands beside, in the same unit
PAIRS = [
    ("pce_pct", "pce_pct"),
    ("vce", "vce"),
    ("ripple_mv", "ripple_mv"),
    ("psw_pct", "switch_path_pct"),
    ("idrv_ua", "idrv_ua"),
    ("vout_v", "vout_v"),
]
# A prediction more than a third off, either way, names a term of the model to mend
BAND = (0.75, 4.0 / 3.0)


def fail(message):
    sys.exit(f"compare.py: {message}")


def number(row, key):
    try:
        value = float(row[key])
    except (KeyError, ValueError):
        fail(f"the run has no number for {key}: {row.get(key)!r}")
    if value != value or value in (float("inf"), float("-inf")):
        fail(f"{key} is {value}")
    return value


def measured_run(path, td, pw):
    """The settled run of the search at these codes."""
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError as e:
        fail(f"cannot read {path}: {e}")
    found = [r for r in rows if r.get("td") == str(td) and r.get("pw") == str(pw) and r.get("status") == "ok"]
    if not found:
        fail(f"{path} holds no settled run at TD {td}, PW {pw}")
    return found[-1]


def spec_for(run, corner, sizes):
    """The default spec with the sizes pinned and the stand-in's own control currents and edges."""
    text = open(os.path.join(ROOT, "specs", "rect144.toml")).read()
    swaps = {
        r"nmos_w_um = \[[^\]]*\]": f"nmos_w_um = [{sizes['nmos_w_um']}, {sizes['nmos_w_um']}]",
        r"pmos_w_um = \[[^\]]*\]": f"pmos_w_um = [{sizes['pmos_w_um']}, {sizes['pmos_w_um']}]",
        r"stages = \[[^\]]*\]": f"stages = [{sizes['stages']}]",
        r"vce_min = [0-9.]+": "vce_min = 0.5",
        r"vdda_ua = [0-9.]+": f"vdda_ua = {number(run, 'ibias_ua'):.3f}",
        r"logic_ua = [0-9.]+": f"logic_ua = {number(run, 'ilogic_ua'):.3f}",
        r"turn_on_late_ns = -?[0-9.]+": f"turn_on_late_ns = {number(run, 'ton_err_ps') / 1e3:.4f}",
        r"turn_off_late_ns = -?[0-9.]+": f"turn_off_late_ns = {number(run, 'toff_err_ps') / 1e3:.4f}",
    }
    for pattern, value in swaps.items():
        text, count = re.subn(pattern, value, text)
        if count != 1:
            fail(f"specs/rect144.toml holds {count} lines like {pattern}")
    return text


def ratio_row(name, measured, predicted):
    ratio = measured / predicted if predicted else float("inf")
    flag = "" if BAND[0] <= ratio <= BAND[1] else "  off by more than a third"
    return f"| {name} | {measured:.4g} | {predicted:.4g} | {ratio:.3f} |{flag}"


def main(argv):
    parser = argparse.ArgumentParser(description="The stand-in's figures at one corner beside powrix size's model at the same sizes, control currents and edges")
    parser.add_argument("corner", choices=["tt_27", "ss_85", "ff_m20"])
    parser.add_argument("search_csv")
    parser.add_argument("td", type=int)
    parser.add_argument("pw", type=int)
    parser.add_argument("--powrix", default=os.path.join(ROOT, "target", "release", "powrix"))
    args = parser.parse_args(argv[1:])

    run = measured_run(args.search_csv, args.td, args.pw)
    sized = json.load(open(os.path.join(ROOT, "build", "rect144", "sized.json")))
    cells = {c["name"]: c for c in sized["cells"]}
    sizes = {
        "nmos_w_um": cells["swn"]["devices"][0]["w_um"],
        "pmos_w_um": cells["swp"]["devices"][0]["w_um"],
        "stages": len(cells["drv"]["devices"]) // 2,
    }

    out = os.path.join(ROOT, "build", "size-standin", f"model_{args.corner}")
    os.makedirs(out, exist_ok=True)
    spec = os.path.join(out, "spec.toml")
    open(spec, "w").write(spec_for(run, args.corner, sizes))
    done = subprocess.run([args.powrix, "size", "rect144", "--spec", spec, "--out", out], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        fail(f"powrix size failed: {done.stderr.strip()}")
    model = json.load(open(os.path.join(out, "rect144", "sized.json")))
    predicted = [p for p in model["predictions"] if p["corner"] == args.corner]
    if len(predicted) != 1:
        fail(f"the model's sized.json has {len(predicted)} predictions at {args.corner}")
    p = predicted[0]

    print(f"{args.corner}: swn {sizes['nmos_w_um']} um, swp {sizes['pmos_w_um']} um, {sizes['stages']} stages, TD {args.td}, PW {args.pw}")
    print(f"control as measured: VDDA {number(run, 'ibias_ua'):.1f} uA, logic {number(run, 'ilogic_ua'):.1f} uA; edges {number(run, 'ton_err_ps'):.0f} ps and {number(run, 'toff_err_ps'):.0f} ps")
    print("| figure | stand-in | model | ratio |")
    print("|---|---|---|---|")
    for figure, key in PAIRS:
        print(ratio_row(figure, number(run, figure), p[key]))

    # Both are near zero at a settled point, so their ratio says nothing
    print(f"qrev_pct: stand-in {number(run, 'qrev_pct'):.3g} (channel), model {p['qrev_pct']:.3g}")


if __name__ == "__main__":
    main(sys.argv)
