#!/usr/bin/env python3
"""Usage: plot_size.py POINTS.csv CORNER NMOS_W STAGES OUT.svg"""
import csv
import sys

WIDTH, HEIGHT = 640, 400
LEFT, RIGHT, TOP, BOTTOM = 70, 70, 30, 50


def fail(message):
    sys.exit(f"plot_size.py: {message}")


def read(path, corner, nmos_w, stages):
    try:
        rows = list(csv.DictReader(open(path)))
    except OSError as e:
        fail(f"cannot read {path}: {e}")
    pce, vce = f"pce_pct_{corner}", f"vce_{corner}"
    if not rows or pce not in rows[0] or vce not in rows[0]:
        fail(f"{path} has no columns {pce} and {vce}")
    points = []
    for row in rows:
        try:
            if float(row["nmos_w_um"]) == nmos_w and int(row["stages"]) == stages:
                points.append((float(row["pmos_w_um"]), float(row[pce]), float(row[vce])))
        except (KeyError, ValueError) as e:
            fail(f"{path}: cannot read the row {row}: {e}")
    if len(points) < 2:
        fail(f"{path} holds fewer than two points at swn {nmos_w} um and {stages} stages")
    return sorted(points)


def scale(lo, hi, a, b):
    return lambda v: a + (v - lo) * (b - a) / (hi - lo)


def axis_range(values, step):
    lo = step * int(min(values) / step)
    hi = step * (int(max(values) / step) + 1)
    return lo, hi


def main():
    if len(sys.argv) != 6:
        fail(__doc__.splitlines()[0])
    path, corner, out = sys.argv[1], sys.argv[2], sys.argv[5]
    points = read(path, corner, float(sys.argv[3]), int(sys.argv[4]))
    ws = [p[0] for p in points]
    x = scale(min(ws), max(ws), LEFT, WIDTH - RIGHT)
    pce_lo, pce_hi = axis_range([p[1] for p in points], 2.0)
    vce_lo, vce_hi = axis_range([p[2] for p in points], 0.01)
    y_pce = scale(pce_lo, pce_hi, HEIGHT - BOTTOM, TOP)
    y_vce = scale(vce_lo, vce_hi, HEIGHT - BOTTOM, TOP)

    svg = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" font-family="sans-serif" font-size="12">']
    svg.append(f"<!-- Written by scripts/plot_size.py {' '.join(sys.argv[1:])} -->")
    svg.append(f'<rect x="{LEFT}" y="{TOP}" width="{WIDTH - LEFT - RIGHT}" height="{HEIGHT - TOP - BOTTOM}" fill="none" stroke="black"/>')

    # AXES
    for w in ws[:: max(1, len(ws) // 10)]:
        svg.append(f'<text x="{x(w):.1f}" y="{HEIGHT - BOTTOM + 18}" text-anchor="middle">{w:g}</text>')
    svg.append(f'<text x="{(LEFT + WIDTH - RIGHT) / 2}" y="{HEIGHT - 10}" text-anchor="middle">swp width (um), swn {float(sys.argv[3]):g} um, {sys.argv[4]} driver stages</text>')
    k = pce_lo
    while k <= pce_hi + 1e-9:
        svg.append(f'<text x="{LEFT - 8}" y="{y_pce(k) + 4:.1f}" text-anchor="end" fill="#1f4e9c">{k:g}</text>')
        k += 2.0
    k = vce_lo
    while k <= vce_hi + 1e-9:
        svg.append(f'<text x="{WIDTH - RIGHT + 8}" y="{y_vce(k) + 4:.1f}" fill="#a33">{k:.2f}</text>')
        k += 0.01
    svg.append(f'<text x="{LEFT}" y="{TOP - 10}" fill="#1f4e9c">PCE % at {corner}</text>')
    svg.append(f'<text x="{WIDTH - RIGHT}" y="{TOP - 10}" text-anchor="end" fill="#a33">VCE at {corner}</text>')

    # CURVES
    line = " ".join(f"{x(w):.1f},{y_pce(p):.1f}" for w, p, _ in points)
    svg.append(f'<polyline points="{line}" fill="none" stroke="#1f4e9c" stroke-width="2"/>')
    line = " ".join(f"{x(w):.1f},{y_vce(v):.1f}" for w, _, v in points)
    svg.append(f'<polyline points="{line}" fill="none" stroke="#a33" stroke-width="2" stroke-dasharray="6,4"/>')
    svg.append("</svg>")
    open(out, "w").write("\n".join(svg) + "\n")


main()
