#!/usr/bin/env python3
"""Steps TD and PW of loop.sh at one corner until both edges sit within a step of their targets."""
import re
import subprocess
import sys

STEP_PS = 65.0
ON_TARGET_PS, OFF_TARGET_PS = 40.0, -40.0
ROUNDS = 6


def run(corner, td, pw, netdir):
    out = subprocess.run(["tests/cases/control/loop.sh", corner, str(td), str(pw), netdir], capture_output=True, text=True)
    if out.returncode != 0:
        raise SystemExit(f"settle.py: {out.stderr.strip()}")
    return {k: float(v) for k, v in re.findall(r"(\w+) = (-?[0-9.eE+-]+)", out.stdout)}


def main():
    if len(sys.argv) != 5:
        raise SystemExit("usage: settle.py CORNER TD PW NETDIR")
    corner, td, pw, netdir = sys.argv[1], int(sys.argv[2]), int(sys.argv[3]), sys.argv[4]
    for k in range(ROUNDS):
        r = run(corner, td, pw, netdir)
        print(f"{corner} round {k}: td {td} pw {pw} vout {r['vout_v']:.3f} on {r['on_late_ps']:.0f} ps off {r['off_late_ps']:.0f} ps", flush=True)
        d_td = round((ON_TARGET_PS - r["on_late_ps"]) / STEP_PS)
        d_pw = round((OFF_TARGET_PS - r["off_late_ps"]) / STEP_PS) - d_td
        if d_td == 0 and d_pw == 0:
            print(f"{corner} settled: td {td} pw {pw}")
            return
        td = min(15, max(0, td + max(-4, min(4, d_td))))
        pw = min(15, max(0, pw + max(-4, min(4, d_pw))))
    print(f"{corner} not settled after {ROUNDS} rounds: td {td} pw {pw}")


if __name__ == "__main__":
    main()
