#!/usr/bin/env python3
import math
import sys


class EdgeError(Exception):
    pass


def read_waves(path):
    """Columns time, v(rfp), v(out), v(xdut.ga) as written by wrdata."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise EdgeError(f"{path}: {error.strerror}")
    if not lines:
        raise EdgeError(f"{path}: empty")
    names = lines[0].split()
    if len(names) != 4 or names[1:] != ["v(rfp)", "v(out)", "v(xdut.ga)"]:
        raise EdgeError(f"{path}:1: expected the columns time v(rfp) v(out) v(xdut.ga), not {lines[0].strip()!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(x) for x in fields]
        except ValueError:
            values = []
        if len(values) != 4 or not all(math.isfinite(x) for x in values):
            raise EdgeError(f"{path}:{number}: not four numbers: {line.strip()!r}")
        if rows and values[0] < rows[-1][0]:
            raise EdgeError(f"{path}:{number}: time goes back")
        rows.append(values)
    if len(rows) < 2:
        raise EdgeError(f"{path}: fewer than two time points")
    return [list(column) for column in zip(*rows)]


def crossings(t, x, level, rising):
    """Times where x passes level in the given sense, linearly interpolated."""
    found = []
    for i in range(len(t) - 1):
        a, b = x[i] - level, x[i + 1] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(t[i] + (t[i + 1] - t[i]) * a / (a - b))
    return found


def mean(t, x):
    area = sum((t[i + 1] - t[i]) * (x[i] + x[i + 1]) / 2 for i in range(len(t) - 1))
    return area / (t[-1] - t[0])


def edge_times(t, rfp, out, gate, t1, period, cycles):
    """Mean 10-90 % fall and rise of the gate and the signed lags of its 50 % edges behind the leg's crossings of VOUT, in s."""
    # ngspice saves its first point up to one step after the start of the window
    slack = period / 50
    if t[0] > t1 + slack or t[-1] < t1 + cycles * period - slack:
        raise EdgeError(f"the waves span {t[0]:.4g} to {t[-1]:.4g} s, not the {cycles} measured cycles from {t1:.4g} s")

    # Levels as fractions of the mean output, which supplies the driver
    high = mean(t, out)
    if high <= 0:
        raise EdgeError(f"mean output {high:.4g} V")
    leg = [a - b for a, b in zip(rfp, out)]
    level = {f: f * high for f in (0.1, 0.5, 0.9)}
    falls = {f: crossings(t, gate, v, False) for f, v in level.items()}
    rises = {f: crossings(t, gate, v, True) for f, v in level.items()}
    ups = crossings(t, leg, 0.0, True)
    downs = crossings(t, leg, 0.0, False)

    sums = {"gfall": 0.0, "grise": 0.0, "ton_err": 0.0, "toff_err": 0.0}
    for k in range(cycles):
        start, stop = t1 + k * period, t1 + (k + 1) * period

        def within(times, lo=start, hi=stop):
            return [x for x in times if lo <= x < hi]

        up, down = within(ups), within(downs)
        if not up or not down:
            raise EdgeError(f"cycle {k}: leg A does not cross VOUT both ways")
        fall50, rise50 = within(falls[0.5]), within(rises[0.5])
        if len(fall50) != 1 or len(rise50) != 1:
            raise EdgeError(f"cycle {k}: gate A falls {len(fall50)} and rises {len(rise50)} times through 50 %")
        fall90, fall10 = within(falls[0.9], hi=fall50[0]), within(falls[0.1], lo=fall50[0])
        rise10, rise90 = within(rises[0.1], hi=rise50[0]), within(rises[0.9], lo=rise50[0])
        if not (fall90 and fall10 and rise10 and rise90):
            raise EdgeError(f"cycle {k}: gate A does not pass 10 % and 90 % of {high:.4g} V on both edges")

        sums["gfall"] += fall10[0] - fall90[-1]
        sums["grise"] += rise90[0] - rise10[-1]
        sums["ton_err"] += fall50[0] - up[0]
        sums["toff_err"] += rise50[0] - down[-1]
    return {name: total / cycles for name, total in sums.items()}


def main(argv):
    if len(argv) != 5:
        print("usage: edges.py WAVES T1_S PERIOD_S CYCLES", file=sys.stderr)
        return 2
    try:
        t1, period, cycles = float(argv[2]), float(argv[3]), int(argv[4])
        if not (period > 0 and cycles > 0):
            raise ValueError
    except ValueError:
        print(f"edges.py: T1 {argv[2]!r}, period {argv[3]!r} or cycles {argv[4]!r} is not valid", file=sys.stderr)
        return 2
    try:
        figures = edge_times(*read_waves(argv[1]), t1, period, cycles)
    except EdgeError as error:
        print(f"edges.py: {error}", file=sys.stderr)
        return 1
    for name, seconds in figures.items():
        print(f"RESULT {name}_ps = {seconds * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
