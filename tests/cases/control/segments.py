#!/usr/bin/env python3
"""Leg A's timing segments in runs of the block (loop.sh) against size's model at the same codes and VOUT."""
import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

SEGMENTS = ["decide_ps", "latch_ps", "line_ps", "pulse_ps", "drive_on_ps", "drive_off_ps"]
# Near each corner's held codes, where the block rectifies and each pulse ends on its own t_pw line
POINTS = [("tt_27", 4, 4), ("tt_27", 8, 8), ("tt_27", 10, 10),
          ("ss_85", 1, 4), ("ss_85", 4, 8), ("ss_85", 7, 10),
          ("ff_m20", 8, 4), ("ff_m20", 11, 8), ("ff_m20", 14, 10)]
# A segment is within the goal when it misses by at most this share or this many ps
SHARE = 0.03
FLOOR_PS = 20.0

LINE = re.compile(r"^(\w+) td (\d+(?:\.\d+)?) pw (\d+(?:\.\d+)?): (.*)$")
FIELD = re.compile(r"(\w+) = (\S+)")


class SegmentError(Exception):
    pass


# PARSING

def parse(line, fields):
    """corner, td, pw and each named figure of one printed line; every field must be a number."""
    m = LINE.match(line.strip())
    if not m:
        raise SegmentError(f"not a line of segments: {line!r}")
    found = dict(FIELD.findall(m.group(4)))
    figures = {}
    for name in fields:
        if name not in found:
            raise SegmentError(f"{name} missing from {line!r}")
        try:
            figures[name] = float(found[name])
        except ValueError:
            raise SegmentError(f"{name} = {found[name]} is no number in {line!r}") from None
        if figures[name] != figures[name]:
            raise SegmentError(f"{name} is not a number in {line!r}")
    return m.group(1), float(m.group(2)), float(m.group(3)), figures


def within(run_ps, model_ps):
    return abs(model_ps - run_ps) <= max(SHARE * abs(run_ps), FLOOR_PS)


def worst(rows):
    """The row and segment of the largest miss beyond the goal's allowance, as (excess_ps, row, name)."""
    found = None
    for row in rows:
        for name in SEGMENTS:
            run, model = row["run"][name], row["model"][name]
            excess = abs(model - run) - max(SHARE * abs(run), FLOOR_PS)
            if found is None or excess > found[0]:
                found = (excess, row, name)
    if found is None:
        raise SegmentError("no row to judge")
    return found


# RUNS

def loop(corner, td, pw, netdir):
    out = subprocess.run(["tests/cases/control/loop.sh", corner, str(td), str(pw), netdir], capture_output=True, text=True)
    if out.returncode != 0:
        raise SegmentError(f"loop.sh {corner} {td} {pw}: {out.stderr.strip() or 'exit ' + str(out.returncode)}")
    lines = [line for line in out.stdout.splitlines() if line.strip()]
    if len(lines) != 1:
        raise SegmentError(f"loop.sh {corner} {td} {pw} printed {len(lines)} lines, not one")
    return parse(lines[0], ["vout_v", *SEGMENTS])


def model(points, spec, jobs, which, choice=None):
    text = "".join(f"{c} {int(td)} {int(pw)} {vout}\n" for c, td, pw, vout in points)
    command = ["cargo", "run", "--release", "--locked", "-q", "-j", str(jobs), "--example", "segments", "--", "--spec", spec, "--model", which] + (["--choice", choice] if choice else [])
    out = subprocess.run(command, input=text, capture_output=True, text=True)
    if out.returncode != 0:
        raise SegmentError(f"the segments example failed: {out.stderr.strip() or 'exit ' + str(out.returncode)}")
    lines = [line for line in out.stdout.splitlines() if line.strip()]
    if len(lines) != len(points):
        raise SegmentError(f"the segments example printed {len(lines)} lines for {len(points)} points")
    return [parse(line, ["vout_v", *SEGMENTS]) for line in lines]


# TABLE

def table(rows):
    head = "| corner | TD | PW | VOUT, V | " + " | ".join(n[:-3] + ", ps" for n in SEGMENTS) + " |"
    out = [head, "|" + "---|" * (4 + len(SEGMENTS))]
    for row in rows:
        cells = []
        for name in SEGMENTS:
            run, mod = row["run"][name], row["model"][name]
            mark = "" if within(run, mod) else " *"
            cells.append(f"{run:.0f} / {mod:.0f} ({100 * (mod - run) / run:+.1f} %){mark}")
        out.append(f"| {row['corner']} | {row['td']:g} | {row['pw']:g} | {row['run']['vout_v']:.3f} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("netdir", help="the cells' netlists, emitted from the same spec")
    ap.add_argument("--spec", default="specs/rect144.toml")
    ap.add_argument("--jobs", type=int, default=2, help="ngspice runs at once")
    ap.add_argument("--model", choices=["path", "size"], default="path", help="the path model, or size's own")
    ap.add_argument("--choice", help="RPPD_L,UNITS,TD_FIXED,PW_FIXED of NETDIR's cells, where size refuses the spec's control")
    ap.add_argument("--points", help="CORNER:TD:PW,... (default: three pairs near each CI corner's held codes)")
    args = ap.parse_args(argv)
    os.chdir(os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", ".."))
    if args.points:
        points = []
        for p in args.points.split(","):
            parts = p.split(":")
            if len(parts) != 3 or not parts[1].isdigit() or not parts[2].isdigit():
                raise SegmentError(f"--points: {p!r} is not CORNER:TD:PW")
            points.append((parts[0], int(parts[1]), int(parts[2])))
    else:
        points = POINTS

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = list(pool.map(lambda p: loop(*p, args.netdir), points))
    models = model([(c, td, pw, r["vout_v"]) for (c, td, pw, r) in runs], args.spec, args.jobs, args.model, args.choice)
    rows = []
    for (corner, td, pw, run), (mc, mtd, mpw, mod) in zip(runs, models):
        if (mc, mtd, mpw) != (corner, td, pw):
            raise SegmentError(f"the model answered {mc} {mtd} {mpw} for {corner} {td} {pw}")
        rows.append({"corner": corner, "td": td, "pw": pw, "run": run, "model": mod})

    print("Each cell: loop.sh / model (model's miss); * marks a miss above 3 % and 20 ps")
    print(table(rows))
    good = sum(within(r["run"][n], r["model"][n]) for r in rows for n in SEGMENTS)
    excess, row, name = worst(rows)
    where = f"{name} at {row['corner']} TD {row['td']:g} PW {row['pw']:g}"
    if excess > 0:
        print(f"{good} of {len(rows) * len(SEGMENTS)} segments within 3 % or 20 ps; the largest miss beyond that is {where}, by {excess:.0f} ps")
    else:
        print(f"{good} of {len(rows) * len(SEGMENTS)} segments within 3 % or 20 ps; the closest to the edge is {where}, {-excess:.0f} ps inside")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SegmentError as e:
        sys.exit(f"segments.py: {e}")
