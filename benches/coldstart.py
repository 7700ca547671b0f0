#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys

KIT = "ihp-sg13g2"
# The measure that an output short of 90 % leaves undecided; the deck reads its failure
MAY_FAIL = ("Error: measure  t90 ",)
NOT_REACHED_NS = 1e6
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; signoff runs this bench with it")
    return value


def deck(title_deck, header, netlist, root, params):
    """The bench deck behind signoff's header and netlist, with $ROOT and the given .param values."""
    lines = open(title_deck).read().split("\n")
    body = "\n".join(lines[1:]).replace("$ROOT", root)
    for name, value in params.items():
        pattern = re.compile(rf"^(\.param .*\b{name}=)(\S+)", re.M)
        if len(pattern.findall(body)) != 1:
            raise BenchError(f"{title_deck} has no single .param line that sets {name}")
        body = pattern.sub(lambda m: m.group(1) + value, body)
    return open(header).read() + f"\n.include {netlist}\n" + body


def run(folder, name, text):
    """Runs one deck in its own folder and returns the figures it printed."""
    os.makedirs(folder, exist_ok=True)
    shutil.copy(os.path.join(env("PDK_ROOT"), KIT, "libs.tech", "ngspice", ".spiceinit"), folder)
    with open(os.path.join(folder, name + ".sp"), "w") as f:
        f.write(text)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise BenchError("ngspice is not on PATH")
    environment = dict(os.environ, PDK=KIT)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        done = subprocess.run([ngspice, "-b", name + ".sp"], cwd=folder, env=environment, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True)
        log.write(done.stdout)
    if done.returncode != 0:
        raise BenchError(f"ngspice ended with {done.returncode} on {name}.sp (see {name}.log)")
    for line in done.stdout.splitlines():
        if (line.startswith(("Error", "ERROR")) or "error:" in line.lower()) and not line.startswith(MAY_FAIL):
            raise BenchError(f"{name}.sp: {line.strip()}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{name}.sp printed {match.group(1)} as {match.group(2)}, which is no number")
    return figures, done.stdout


def need(figures, names, what):
    missing = [n for n in names if n not in figures]
    if missing:
        raise BenchError(f"{what} printed no {', '.join(missing)}")
    return [figures[n] for n in names]


def main():
    root = os.getcwd()
    folder = env("SIGNOFF_DIR")
    header = env("SIGNOFF_HEADER")
    netlist = env("SIGNOFF_NETLIST")
    bench = os.path.join(root, "benches")

    # SEPARATE RUN from the operating state, with its own search: the steady bench
    warm, _ = run(os.path.join(folder, "warm"), "steady", deck(os.path.join(bench, "steady.sp"), header, netlist, root, {}))
    vout_warm, warm_settled = need(warm, ["vout_v", "search_settled"], "the steady run")

    # COLD START with the reset codes, searched once the output has risen. A run's parameters
    # cold_td and cold_pw (signoff sim --at) move the reset codes from the deck's own.
    params = {"vout_warm": repr(vout_warm)}
    for name in ("cold_td", "cold_pw"):
        value = os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            try:
                code = float(value)
            except ValueError:
                code = -1.0
            if not (code.is_integer() and 0 <= code <= 15):
                raise BenchError(f"{name} = {value} is not a code from 0 to 15")
            params[name] = str(int(code))
    cold, _ = run(os.path.join(folder, "cold"), "coldstart", deck(os.path.join(bench, "coldstart.sp"), header, netlist, root, params))
    vout_cold, cold_settled, vout_first, run_ns = need(cold, ["vout_cold_v", "cold_settled", "vout_first", "run_ns"],
                                                       "the cold run")
    if abs(vout_first) > 1e-3:
        raise BenchError(f"the cold run started with VOUT at {vout_first} V, not at 0 V")

    # FIGURES
    # A search that did not settle in either run gives a reach that fails its row. An output that
    # never reached 90 % gives a t90 of 1 ms, which fails the row however short the run was.
    reach = 100.0 * vout_cold / vout_warm if vout_warm > 0 else 0.0
    if warm_settled < 1 or cold_settled < 1:
        print(f"coldstart: the search did not settle (steady run {warm_settled:.0f}, cold run {cold_settled:.0f})")
        reach = 0.0
    t90 = cold.get("t90_ns")
    if t90 is None:
        print(f"coldstart: VOUT did not reach 90 % of {vout_warm:.4f} V within the run")
        t90 = NOT_REACHED_NS
    for name in ("cold_td_a", "cold_pw_a", "cold_td_b", "cold_pw_b", "cold_settled"):
        print(f"{name} = {cold[name]:g}" if name in cold else f"coldstart: the cold run printed no {name}")
    for name in ("td_a", "pw_a", "td_b", "pw_b"):
        if name in warm:
            print(f"warm_{name} = {warm[name]:g}")
    print(f"vout_warm_v = {vout_warm:.6g}")
    print(f"vout_cold_v = {vout_cold:.6g}")
    print(f"t90_ns = {t90:.6g}")
    print(f"reach_pct = {reach:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"coldstart: {error}", file=sys.stderr)
        sys.exit(1)
