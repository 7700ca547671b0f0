#!/usr/bin/env python3
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", "..", ".."))
BLOCK = "rect144"
CONFIG = os.path.join(ROOT, "signoff", f"{BLOCK}.toml")
EXPECTED = os.path.join(HERE, "expected_changes.toml")
BUILT_TABLES = os.path.join(ROOT, "build", "tables")
PROJECT_RELEASE = os.path.join(ROOT, "target", "release")
W_TOLERANCE = 1e-3  # relative, on the ratio of patched to clean width

# Made-up patches that the test must reject, with the problem it must name
PLANTED = [
    ("tests/cases/faults/stale_context.patch", "does not apply"),
    ("tests/cases/faults/comment_only.patch", "no netlist line differs"),
]

PATCH = ["patch", "-p1", "--fuzz=0", "--batch", "--forward", "--no-backup-if-mismatch"]
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", re.IGNORECASE)


class FaultError(Exception):
    pass


def relative(path):
    return os.path.relpath(path, ROOT)


def last_lines(text, count=3):
    lines = [line.strip() for line in text.strip().splitlines() if line.strip()]
    return " | ".join(lines[-count:]) or "no output"


# FAULTS AND EXPECTATIONS

def spec_patches():
    """Each patch of a [[fault]] whose fails names a spec, once, with the names of its entries."""
    with open(CONFIG, "rb") as f:
        config = tomllib.load(f)
    patches = {}
    for fault in config.get("fault", []):
        if not str(fault.get("fails", "")).startswith("spec:"):
            continue
        if "patch" not in fault:
            raise FaultError(f"a [[fault]] of {relative(CONFIG)} that fails {fault['fails']} has no patch")
        patches.setdefault(fault["patch"], []).append(fault.get("name", fault["fails"]))
    return patches


def expectations():
    with open(EXPECTED, "rb") as f:
        return {entry["file"]: entry for entry in tomllib.load(f).get("patch", [])}


# THE COPY

def copy_sources(source):
    run = subprocess.run(["git", "-C", ROOT, "ls-files", "-z"], capture_output=True)
    if run.returncode != 0:
        raise FaultError(f"git ls-files failed in {ROOT}: {last_lines(run.stderr.decode())}")
    for path in filter(None, run.stdout.decode().split("\0")):
        # target is tracked as a link to the project's own cargo folder; the copy builds in its own
        if path == "target" or path.startswith(("target/", "build/")):
            continue
        origin = os.path.join(ROOT, path)
        if not os.path.lexists(origin):
            continue
        destination = os.path.join(source, path)
        os.makedirs(os.path.dirname(destination), exist_ok=True)
        if os.path.islink(origin):
            os.symlink(os.readlink(origin), destination)
        else:
            shutil.copy2(origin, destination)


def seed_target(target):
    # Copied rather than hard-linked: cargo rewrites fingerprints in place, which would reach the
    # project's own files through a link. powrix's own artifacts are left out, so it always rebuilds.
    if not os.path.isdir(PROJECT_RELEASE):
        return
    own = ("powrix", "libpowrix", "incremental")
    shutil.copytree(PROJECT_RELEASE, os.path.join(target, "release"), symlinks=True,
                    ignore=lambda _, names: [name for name in names if name.startswith(own)])


def apply(source, patch_path, reverse=False):
    """The hunks that applied at an offset; FaultError when the patch does not apply as written."""
    with open(os.path.join(ROOT, patch_path)) as f:
        text = f.read()
    command = PATCH + (["--reverse"] if reverse else [])
    check = subprocess.run(command + ["--dry-run"], input=text, cwd=source, capture_output=True, text=True)
    if check.returncode != 0:
        raise FaultError(f"does not apply with patch -p1 ({last_lines(check.stdout + check.stderr, 2)})")
    run = subprocess.run(command, input=text, cwd=source, capture_output=True, text=True)
    if run.returncode != 0:
        raise FaultError(f"patch -p1 failed after its dry run ({last_lines(run.stdout + run.stderr, 2)})")
    found = re.findall(r"Hunk #(\d+) succeeded at \d+ \(offset (-?\d+) lines?\)", check.stdout)
    return [f"hunk {hunk} applies {abs(int(lines))} line{'s' * (abs(int(lines)) != 1)} off" for hunk, lines in found]


def build(source, target, copy_to):
    # Incremental release builds, so that after the clean one a patched crate compiles in seconds
    environment = dict(os.environ, CARGO_TARGET_DIR=target, CARGO_INCREMENTAL="1")
    run = subprocess.run(["cargo", "build", "--release", "--locked", "--quiet"], cwd=source,
                         env=environment, capture_output=True, text=True)
    if run.returncode != 0:
        raise FaultError(f"cargo build failed ({last_lines(run.stderr)})")
    os.makedirs(os.path.dirname(copy_to), exist_ok=True)
    shutil.copy2(os.path.join(target, "release", "powrix"), copy_to)


# SIZE, EMIT AND READ

def netlists(source, binary, out):
    """Every emitted cell's netlist as a list of lines, by cell name."""
    steps = (["size", BLOCK, "--built-tables", BUILT_TABLES, "--out", out],
             ["emit", BLOCK, "--spice", out + os.sep])
    for arguments in steps:
        run = subprocess.run([binary] + arguments, cwd=source, capture_output=True, text=True)
        if run.returncode != 0:
            raise FaultError(f"powrix {arguments[0]} failed ({last_lines(run.stderr)})")

    folder = os.path.join(out, BLOCK)
    with open(os.path.join(folder, "sized.json")) as f:
        cells = [cell["name"] for cell in json.load(f)["cells"]]
    read = {}
    for cell in cells:
        path = os.path.join(folder, f"{cell}.spice")
        if not os.path.exists(path):
            raise FaultError(f"powrix emit wrote no {cell}.spice")
        with open(path) as f:
            read[cell] = f.read().splitlines()
    return read


# JUDGING

def value(text):
    match = NUMBER.fullmatch(text)
    if not match:
        return None
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


def device(line):
    """Instance name, nodes and model, and parameters of an instance line; None for any other line."""
    if not line.startswith("X"):
        return None
    words = line.split()
    fixed = [word for word in words if "=" not in word]
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    return fixed[0], fixed[1:], parameters


def differences(clean, patched):
    """The devices whose parameters changed, and problems for every other line that differs."""
    problems, changed = [], []
    for cell in sorted(set(clean) ^ set(patched)):
        problems.append(f"{cell} is emitted {'only by the patched copy' if cell in patched else 'only clean'}")
    for cell in clean:
        if cell not in patched:
            continue
        before_lines, after_lines = clean[cell], patched[cell]
        if len(before_lines) != len(after_lines):
            problems.append(f"{cell} has {len(after_lines)} lines, the clean one {len(before_lines)}")
            continue
        for old, new in zip(before_lines, after_lines):
            if old == new:
                continue
            before, after = device(old), device(new)
            if before is None or after is None or before[0] != after[0]:
                problems.append(f"{cell}: '{new}' in place of '{old}'")
            elif before[1] != after[1] or set(before[2]) != set(after[2]):
                problems.append(f"{cell} {before[0]}: nodes, model or parameter names changed ('{new}')")
            else:
                changed.append((cell, before[0], before[2], after[2]))
    return problems, changed


def shown(change):
    cell, name, before, after = change
    moved = [f"{key} {before[key]} -> {after[key]}" for key in before if before[key] != after[key]]
    return f"{cell} {name} {', '.join(moved)}"


def against(expected, changed):
    """Problems unless exactly the expected devices changed, by the expected width ratio."""
    if expected is None:
        listed = "; ".join(shown(change) for change in changed)
        return [f"no entry in {relative(EXPECTED)} (changed: {listed})"]
    problems = []
    wanted = {(expected["cell"], name) for name in expected["devices"]}
    found = {(cell, name) for cell, name, _, _ in changed}
    for cell, name in sorted(wanted - found):
        problems.append(f"{name} of {cell} is as clean")
    free = set(expected.get("free", []))
    for cell, name, before, after in changed:
        if (cell, name) not in wanted:
            problems.append(f"{shown((cell, name, before, after))} (not a patched device)")
            continue
        for key in before:
            if key == "w" and "w" in expected:
                old, new = value(before[key]), value(after[key])
                if not old or new is None:
                    problems.append(f"{name} of {cell}: w {before[key]} or {after[key]} is no number")
                elif abs(new / old / expected["w"] - 1) > W_TOLERANCE:
                    problems.append(f"{name} of {cell}: w {before[key]} -> {after[key]} is {new / old:.4g} "
                                    f"of the clean width, not {expected['w']:g}")
            elif key not in free and before[key] != after[key]:
                problems.append(f"{name} of {cell}: {key} {before[key]} -> {after[key]}")
    return problems


# CASES

def run_case(source, binary, out, clean):
    """What a patched copy changes against the clean netlists, and problems with it."""
    patched = netlists(source, binary, out)
    problems, changed = differences(clean, patched)
    if not problems and not changed:
        problems.append("no netlist line differs from the clean one")
    return problems, changed, len(patched)


def main():
    start = time.time()
    missing = [tool for tool in ("git", "cargo", "patch") if shutil.which(tool) is None]
    if missing:
        print(f"test_fault_netlists: {' and '.join(missing)} not on PATH", file=sys.stderr)
        return 1
    if not os.path.isdir(BUILT_TABLES):
        print(f"test_fault_netlists: no {relative(BUILT_TABLES)}; run make size-tables", file=sys.stderr)
        return 1
    try:
        faults = spec_patches()
        expected = expectations()
    except (OSError, KeyError, tomllib.TOMLDecodeError, FaultError) as error:
        print(f"test_fault_netlists: {error}", file=sys.stderr)
        return 1
    if not faults:
        print(f"test_fault_netlists: {relative(CONFIG)} lists no spec fault", file=sys.stderr)
        return 1
    cases = [(path, ", ".join(names), None) for path, names in faults.items()]
    cases += [(path, "planted", wanted) for path, wanted in PLANTED]

    outcomes = []
    clean = {}

    def report(name, problems, detail=""):
        if problems:
            print(f"{'FAILED':<13}{name}: {'; '.join(problems)}", flush=True)
        else:
            print(f"{'ok':<13}{name}" + (f": {detail}" if detail else ""), flush=True)
        outcomes.append(not problems)

    def reference(binary, out, began):
        try:
            clean.update(netlists(source, binary, out))
        except FaultError as error:
            report("clean", [str(error)])
            return
        report("clean", [], f"{len(clean)} cells, built, sized and emitted in {time.time() - began:.0f} s")

    def judge(path, entries, wanted, binary, out, offsets, failure):
        name = f"{os.path.splitext(os.path.basename(path))[0]} ({entries})"
        try:
            if failure:
                raise failure
            if not clean:
                raise FaultError("no clean netlists to compare with")
            problems, changed, cells = run_case(source, binary, out, clean)
        except FaultError as error:
            problems, changed, cells = [str(error)], [], 0

        if wanted is not None:
            if any(problem.startswith(wanted) for problem in problems):
                report(name, [], f"rejected, {'; '.join(problems)}")
            else:
                report(name, [f"not rejected for '{wanted}' ({'; '.join(problems) or 'judged good'})"])
            return
        if not problems:
            problems = against(expected.get(path), changed)
        summary = "; ".join(shown(change) for change in changed)
        offset = f" ({', '.join(offsets)})" if offsets else ""
        report(name, problems, f"{summary}; every other line of the {cells} cells as clean{offset}")

    with tempfile.TemporaryDirectory(prefix="fault_netlists.") as folder:
        source = os.path.join(folder, "src")
        target = os.path.join(folder, "target")
        jobs = []
        try:
            copy_sources(source)
            seed_target(target)

            # One copy and one cargo folder: each case is patched, built and reverted in turn while
            # the previous case's size and emit run on their own copy of the binary.
            with ThreadPoolExecutor(max_workers=1) as pool:
                began = time.time()
                binary = os.path.join(folder, "bin", "clean", "powrix")
                try:
                    build(source, target, binary)
                    jobs.append(pool.submit(reference, binary, os.path.join(folder, "clean"), began))
                except FaultError as error:
                    report("clean", [str(error)])
                for index, (path, entries, wanted) in enumerate(cases):
                    binary = os.path.join(folder, "bin", str(index), "powrix")
                    offsets, failure, applied = [], None, False
                    try:
                        offsets = apply(source, path)
                        applied = True
                        build(source, target, binary)
                    except FaultError as error:
                        failure = error
                    if applied:
                        apply(source, path, reverse=True)
                    jobs.append(pool.submit(judge, path, entries, wanted, binary,
                                            os.path.join(folder, str(index)), offsets, failure))
            for job in jobs:
                job.result()
        except (OSError, ValueError, KeyError, FaultError) as error:
            print(f"test_fault_netlists: {type(error).__name__}: {error}", file=sys.stderr)
            return 1

    failed = outcomes.count(False)
    print(f"test_fault_netlists: {len(outcomes) - failed} ok, {failed} failed; wall {time.time() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
