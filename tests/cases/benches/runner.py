import math
import os
import re
import shutil
import subprocess

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", "..", ".."))
WORK = os.path.join("build", "bench-tests")
KIT = "ihp-sg13g2"
TIMEOUT_S = 300

# CORNER HEADER, in the form that signoff writes
TITLE = "* run at tt, 2 V, 27 C"
LIBS = [("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
        ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt")]
CORNER = {"vdd": "2.0", "fc": "144000000.0", "vamp": "2.5", "rsrc": "20", "rload": "2000", "mos": "0"}


class RunnerError(Exception):
    pass


def kit_root(env):
    root = env.get("PDK_ROOT", "")
    if not root:
        raise RunnerError("PDK_ROOT is not set (it must name the folder that holds ihp-sg13g2)")
    spiceinit = os.path.join(root, KIT, "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(spiceinit):
        raise RunnerError(f"no {KIT} under PDK_ROOT={root} ({spiceinit} is missing)")
    return root


def ngspice(env):
    found = shutil.which("ngspice", path=env.get("PATH", ""))
    if not found:
        raise RunnerError("ngspice is not on PATH")
    return found


def subckt(path, name):
    text = open(path).read()
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}[ \t]*$", text, re.S | re.M | re.I)
    if not found:
        raise RunnerError(f"{path} has no subckt {name}")
    return found.group(0)


def without_pin(text, pin):
    first, rest = text.split("\n", 1)
    pins = first.split()
    if pin not in pins[2:]:
        raise RunnerError(f"{pins[1]} has no pin {pin}")
    return " ".join(p for p in pins if p != pin) + "\n" + rest


def with_params(text, change):
    """The deck with new values of some of its own .param names."""
    for name, value in change.items():
        pattern = rf"^(\.param\b[^\n]*?\b{name}\s*=\s*)\S+"
        text, count = re.subn(pattern, lambda found: found.group(1) + str(value), text, flags=re.M | re.I)
        if count != 1:
            raise RunnerError(f"the deck has {count} .param lines with {name}, not one")
    return text


def deck_text(deck, root, corner, project=ROOT, params=None):
    """The deck under the header of the corner, in place of its title line.

    $ROOT names the project root, as signoff substitutes it; params replace values of the deck's
    own .param lines.
    """
    body = open(deck).read().split("\n", 1)[1]
    if not re.search(r"^\s*set num_threads=1\s*$", body, re.M):
        raise RunnerError(f"{deck} has no 'set num_threads=1'")
    body = re.sub(r"\$ROOT\b|\$\{ROOT\}", lambda _: project, body)
    body = with_params(body, params or {})
    models = os.path.join(root, KIT, "libs.tech", "ngspice", "models")
    lines = [TITLE]
    lines += [f".lib {models}/{lib} {section}" for lib, section in LIBS]
    lines += [f".include {models}/sg13g2_bondpad.lib", ".option seed=1 method=gear", ".temp 27"]
    lines += [f".param {name}={value}" for name, value in corner.items()]
    lines += [".include predicted.spice", ".include cells.spice"]
    return "\n".join(lines) + "\n" + body


def number(text):
    try:
        return float(text)
    except ValueError:
        return math.nan


class Result:
    """What one run printed, and what a case found wrong with it."""

    def __init__(self, rc, out, err, late=False):
        self.rc = rc
        self.out = out
        self.log = out + err
        self.figures = {}
        for found in re.finditer(r"^(\w+)\s*=\s*(\S+)", out, re.M):
            self.figures.setdefault(found.group(1).lower(), []).append(number(found.group(2)))
        # A run stopped by the time-out fails every case, whatever its check expects
        self.problems = [f"ngspice stopped after {TIMEOUT_S} s"] if late else []

    def value(self, name):
        values = self.figures.get(name, [])
        if len(values) != 1 or math.isnan(values[0]):
            self.problems.append(f"{name} printed {len(values)} times" if len(values) != 1 else f"{name} is no number")
            return None
        return values[0]

    def near(self, name, want, tolerance):
        got = self.value(name)
        if got is not None and abs(got - want) > tolerance:
            self.problems.append(f"{name} = {got:g}, not {want:g} +- {tolerance:g}")

    def above(self, name, limit):
        got = self.value(name)
        if got is not None and not got > limit:
            self.problems.append(f"{name} = {got:g}, not above {limit:g}")

    def below(self, name, limit):
        got = self.value(name)
        if got is not None and not got < limit:
            self.problems.append(f"{name} = {got:g}, not below {limit:g}")

    def passes(self):
        if self.rc != 0:
            self.problems.append(f"ngspice exited with {self.rc}")

    def fails(self):
        if self.rc == 0:
            self.problems.append("ngspice exited with 0")

    def says(self, text):
        if text not in self.log:
            self.problems.append(f"no '{text}'")

    def never_says(self, text):
        if text in self.log:
            self.problems.append(f"'{text}' printed")

    def absent(self, *names):
        for name in names or list(self.figures):
            if name in self.figures:
                self.problems.append(f"{name} printed")


def controller(project, parameters, env=None, name="steady_ctrl", source=None):
    """A controller compiled into <project>/build/rect144/<name>, where the deck looks for it.

    source is benches/steady_ctrl.v unless another Verilog file with the same module is given.
    """
    env = dict(os.environ if env is None else env)
    program = shutil.which("iverilog", path=env.get("PATH", ""))
    if not program:
        raise RunnerError("iverilog is not on PATH")
    folder = os.path.join(project, "build", "rect144")
    os.makedirs(folder, exist_ok=True)
    options = [f"-Psteady_ctrl.{k}={v}" for k, v in parameters.items()]
    target = os.path.join(folder, name)
    source = source or os.path.join(ROOT, "benches", "steady_ctrl.v")
    done = subprocess.run([program, *options, "-o", target, source], env=env, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunnerError(f"iverilog failed on {os.path.relpath(source, ROOT)}: {done.stderr.strip()}")
    return target


def run(name, deck, cells, standin=None, predictions=None, corner=None, env=None, project=ROOT, params=None):
    """Run benches/<deck>.sp at tt_27 in build/bench-tests/<name> with the given cells.

    cells holds the text of every subckt; standin and predictions are written as .param lines
    ahead of the cells and into predicted.spice. project stands for $ROOT in the deck, and params
    replace values of the deck's own .param lines.
    """
    env = dict(os.environ if env is None else env, PDK=KIT)
    root = kit_root(env)
    program = ngspice(env)
    folder = os.path.join(ROOT, WORK, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    shutil.copy(os.path.join(root, KIT, "libs.tech", "ngspice", ".spiceinit"), folder)

    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck_text(os.path.join(ROOT, "benches", f"{deck}.sp"), root, CORNER if corner is None else corner,
                               project, params))
    with open(os.path.join(folder, "predicted.spice"), "w") as handle:
        handle.writelines(f".param {k} = {v}\n" for k, v in (predictions or {}).items())
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.writelines(f".param {k} = {v}\n" for k, v in (standin or {}).items())
        handle.write("\n" + "\n\n".join(cells) + "\n")

    late = False
    try:
        done = subprocess.run([program, "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                              timeout=TIMEOUT_S)
        rc, out, err = done.returncode, done.stdout, done.stderr
    except subprocess.TimeoutExpired as stopped:
        late = True
        rc, out, err = -1, stopped.stdout or "", f"ngspice stopped after {TIMEOUT_S} s\n"
        out = out.decode() if isinstance(out, bytes) else out
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(out)
    with open(os.path.join(folder, "run.err"), "w") as handle:
        handle.write(err)
    return Result(rc, out, err, late)
