#!/usr/bin/env python3
import argparse
import csv
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from summary import FIGURES

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", "..", ".."))

QREV_MAX_PCT = 5.0
DRIFT_MAX_MV = 1.0
PCE_TIE_POINTS = 0.1  # PCE values this close count as equal, and then VCE decides
# The turn-on delay moves by 0.15 to 0.35 ns a TD code at low codes, so the coarse TD codes are
# closer there. The best PW depends on TD, and the best pair of a coarse row can lie next to the
# second-best coarse pair, so the fine grid is the 3 x 3 around each of the two best.
COARSE_TD = [1, 3, 5, 7, 10]
COARSE_PW = [4, 9, 14]
FINE_CENTRES = 2
MAX_JOBS = 3
MAX_RERUNS = 2


def settled(row):
    return abs(row["drift_mv"]) <= DRIFT_MAX_MV


def pick(rows):
    """The settled row of highest PCE with qrev at most QREV_MAX_PCT, the higher VCE among PCE ties."""
    allowed = [r for r in rows if r["status"] == "ok" and r["qrev_pct"] <= QREV_MAX_PCT]
    if not allowed:
        return None
    best_pce = max(r["pce_pct"] for r in allowed)
    ties = [r for r in allowed if r["pce_pct"] >= best_pce - PCE_TIE_POINTS]
    return max(ties, key=lambda r: (r["vce"], r["pce_pct"]))


def least_qrev(rows):
    """The row of least qrev, a settled one if there is any."""
    for status in ("ok", "drift"):
        done = [r for r in rows if r["status"] == status]
        if done:
            return min(done, key=lambda r: (r["qrev_pct"], -r["pce_pct"]))
    return None


def centres(rows, count):
    """The best rows of distinct pairs in the order of pick, then by least qrev."""
    chosen = []
    left = list(rows)
    while len(chosen) < count:
        best = pick(left) or least_qrev(left)
        if best is None:
            break
        chosen.append(best)
        left = [r for r in left if (r["td"], r["pw"]) != (best["td"], best["pw"])]
    return chosen


def fine_grid(centre, tried):
    td, pw = centre
    codes = [(td + i, pw + j) for i in (-1, 0, 1) for j in (-1, 0, 1)]
    return [(a, b) for a, b in codes if 0 <= a <= 15 and 0 <= b <= 15 and (a, b) not in tried]


def parse_summary(text):
    """The figures that run.sh prints after its first line, each a number."""
    values = {}
    for line in text.splitlines()[1:]:
        name, sep, value = line.partition(" = ")
        if not sep or not name.isidentifier():
            raise ValueError(f"unparsed line {line!r}")
        values[name] = float(value)
    missing = [name for name in ["cpu_s"] + FIGURES if name not in values]
    if missing:
        raise ValueError("missing " + ", ".join(missing))
    return values


class Search:
    def __init__(self, name, corner, netdir, vout0, nsettle, nmeas, tmax_ps, runner):
        self.name, self.corner, self.netdir = name, corner, netdir
        self.vout0, self.nsettle, self.nmeas, self.tmax_ps = vout0, nsettle, nmeas, tmax_ps
        self.runner = runner
        self.rows = []

    def run_once(self, td, pw, vout0, nsettle, attempt):
        run = f"{self.name}/td{td:02d}_pw{pw:02d}_{attempt}"
        args = [self.runner, run, self.corner, self.netdir, str(td), str(pw), str(nsettle),
                str(self.nmeas), str(self.tmax_ps), f"{vout0:.5f}"]
        done = subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
        row = {"td": td, "pw": pw, "attempt": attempt, "nsettle": nsettle, "vout0_v": vout0}
        if done.returncode != 0:
            reason = (done.stderr.strip().splitlines() or [f"exit {done.returncode}"])[-1]
            row.update(status="failed", note=reason)
        else:
            try:
                row.update(parse_summary(done.stdout))
                row.update(status="ok" if settled(row) else "drift", note="")
            except ValueError as error:
                row.update(status="failed", note=f"run.sh printed {error}")
        if row["status"] == "failed":
            print(f"{run}: failed ({row['note']})", flush=True)
        else:
            print(f"{run}: {row['status']}, pce {row['pce_pct']:.2f}, vce {row['vce']:.4f}, "
                  f"qrev {row['qrev_pct']:.2f}, drift {row['drift_mv']:.2f} mV", flush=True)
        return row

    def run_pair(self, pair, vout0):
        """A run, and while it drifts a rerun from its own end level with twice the settling."""
        td, pw = pair
        nsettle = self.nsettle
        rows = [self.run_once(td, pw, vout0, nsettle, 1)]
        for attempt in range(2, 2 + MAX_RERUNS):
            if rows[-1]["status"] != "drift":
                break
            nsettle *= 2
            rows.append(self.run_once(td, pw, rows[-1]["vout_end_v"], nsettle, attempt))
        return rows

    def stage(self, jobs):
        """Runs each (pair, vout0) of jobs, MAX_JOBS at a time."""
        with ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
            for rows in pool.map(lambda job: self.run_pair(*job), jobs):
                self.rows.extend(rows)

    def run(self):
        self.stage([((td, pw), self.vout0) for td in COARSE_TD for pw in COARSE_PW])
        tried = {(r["td"], r["pw"]) for r in self.rows}
        jobs = []
        for centre in centres(self.rows, FINE_CENTRES):
            for pair in fine_grid((centre["td"], centre["pw"]), tried):
                jobs.append((pair, centre["vout_end_v"]))
                tried.add(pair)
        self.stage(jobs)
        return pick(self.rows)


def write_csv(path, rows, figures):
    columns = ["td", "pw", "attempt", "status", "nsettle", "vout0_v", "cpu_s",
               "timepoints_accepted", "timepoints_rejected"] + figures + ["note"]
    with open(path + ".tmp", "w", newline="") as out:
        writer = csv.DictWriter(out, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in sorted(rows, key=lambda r: (r["td"], r["pw"], r["attempt"])):
            writer.writerow({k: row.get(k, "") for k in columns})
    os.replace(path + ".tmp", path)


def describe(row):
    keys = ["pce_pct", "vce", "qrev_pct", "qrev_pin_pct", "ripple_mv", "drift_mv"]
    return f"td {row['td']} pw {row['pw']}: " + ", ".join(f"{k} {row[k]:.4g}" for k in keys)


def main(argv):
    parser = argparse.ArgumentParser(description="Grid search of the TD and PW codes of the size stand-in at one corner")
    parser.add_argument("name", help="folder under build/size-standin/")
    parser.add_argument("corner", choices=["tt_27", "ss_85", "ff_m20"])
    parser.add_argument("netdir", help="folder with swn.spice, swp.spice and drv.spice")
    parser.add_argument("vout0", type=float, help="pre-charge of the output in V")
    # The control's first cycles pull the output down by tens of mV, and it takes about 20 cycles
    # to come back, so 10 settling cycles leave a drift of several mV near the best codes.
    parser.add_argument("--nsettle", type=int, default=30)
    parser.add_argument("--nmeas", type=int, default=30)
    parser.add_argument("--tmax-ps", type=float, default=50)
    args = parser.parse_args(argv[1:])

    netdir = os.path.abspath(args.netdir)
    folder = os.path.join(ROOT, "build", "size-standin", args.name)
    os.makedirs(folder, exist_ok=True)
    search = Search(args.name, args.corner, netdir, args.vout0, args.nsettle, args.nmeas,
                    f"{args.tmax_ps:g}", os.path.join(HERE, "run.sh"))
    chosen = search.run()
    path = os.path.join(folder, "search.csv")
    write_csv(path, search.rows, FIGURES)

    counts = {s: sum(r["status"] == s for r in search.rows) for s in ("ok", "drift", "failed")}
    print(f"{args.name}: {len(search.rows)} runs ({counts['ok']} settled, {counts['drift']} drifting, "
          f"{counts['failed']} failed), written to {os.path.relpath(path, ROOT)}")
    if chosen is None:
        print(f"{args.name}: no settled pair has qrev_pct at most {QREV_MAX_PCT} %", file=sys.stderr)
        lowest = least_qrev(search.rows)
        if lowest is not None:
            print(f"{args.name}: least qrev {describe(lowest)}", file=sys.stderr)
        return 1
    print(f"{args.name}: chosen {describe(chosen)}")
    print(f"chosen_td = {chosen['td']}")
    print(f"chosen_pw = {chosen['pw']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
