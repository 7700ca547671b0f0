#!/usr/bin/env python3
import math
import re
import sys

FIGURES = [
    "pce_pct", "vce", "ripple_mv", "qrev_pct", "qrev_pin_pct", "vout_v", "vin_peak_v",
    "ibias_ua", "ilogic_ua", "idrv_ua", "pin_mw", "pload_mw", "psw_mw", "psw_pct",
    "pswn_mw", "pswp_mw", "pgate_mw", "qfwd_pc_per_cycle", "qfwd_channel_pc_per_cycle",
    "gfall_ps", "grise_ps", "ton_err_ps", "toff_err_ps",
    "drift_mv", "vout_end_v", "pin_balance", "q_balance", "p_balance",
]

RESULT = re.compile(r"^RESULT (\w+) = (\S*)\s*$")


LOG_ERROR = re.compile(r"^(error|.*fatal)|failed|not found|no such", re.IGNORECASE)
GMIN_FAILED = re.compile(r"^warning: (dynamic|true) gmin stepping failed$", re.IGNORECASE)
SOURCE_FAILED = re.compile(r"^warning: source stepping failed$", re.IGNORECASE)
TRANSIENT_OP_DONE = "Note: Transient op finished successfully"


class SummaryError(Exception):
    pass


def log_errors(lines):
    """The lines of an ngspice log that report a failure.

    When gmin stepping fails, ngspice goes on to source stepping and then to a transient
    operating point, so those warnings are failures only if no later step succeeded.
    """
    lines = [line.strip() for line in lines]
    rescued = TRANSIENT_OP_DONE in lines
    errors = []
    for line in lines:
        if GMIN_FAILED.match(line) or (rescued and SOURCE_FAILED.match(line)):
            continue
        if LOG_ERROR.search(line):
            errors.append(line)
    return errors


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def figures(lines):
    """Every figure of FIGURES exactly once, each a finite number."""
    found = {}
    for line in lines:
        if not line.startswith("RESULT"):
            continue
        match = RESULT.match(line)
        if not match:
            raise SummaryError(f"unparsed result line {line.strip()!r}")
        name, text = match.groups()
        if name in found:
            raise SummaryError(f"{name} is given twice")
        value = number(text)
        if value is None:
            raise SummaryError(f"{name} is {text!r}, not a number")
        found[name] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise SummaryError("missing: " + ", ".join(missing))
    unknown = [name for name in found if name not in FIGURES]
    if unknown:
        raise SummaryError("not a figure of the bench: " + ", ".join(unknown))
    return found


def cost(time_lines, log_lines):
    """CPU seconds of ngspice and its accepted and rejected time points."""
    fields = {}
    for line in time_lines:
        key, _, value = line.strip().partition(": ")
        fields[key] = value
    for line in log_lines:
        match = re.match(r"^(Accepted|Rejected) timepoints\s*=\s*(\S+)", line)
        if match:
            fields[match.group(1)] = match.group(2)
    result = {}
    for key, name in [("User time (seconds)", "user"), ("System time (seconds)", "sys"),
                      ("Accepted", "accepted"), ("Rejected", "rejected")]:
        value = number(fields.get(key, ""))
        if value is None:
            raise SummaryError(f"no {key.lower()} in the run's timing")
        result[name] = value
    return result


def main(argv):
    if len(argv) == 3 and argv[1] == "--log":
        try:
            with open(argv[2]) as handle:
                errors = log_errors(handle.read().splitlines())
        except OSError as error:
            errors = [f"{argv[2]}: {error.strerror}"]
        for line in errors[:10]:
            print(f"summary.py: {line}", file=sys.stderr)
        return 1 if errors else 0
    if len(argv) != 2:
        print("usage: summary.py RUNDIR | summary.py --log RUNLOG", file=sys.stderr)
        return 2
    folder = argv[1]
    try:
        texts = {}
        for name in ("time.txt", "run.log", "edges.txt"):
            try:
                with open(f"{folder}/{name}") as handle:
                    texts[name] = handle.read().splitlines()
            except OSError as error:
                raise SummaryError(f"{folder}/{name}: {error.strerror}")
        errors = log_errors(texts["run.log"])
        if errors:
            raise SummaryError(f"run.log reports {errors[0]!r}")
        spent = cost(texts["time.txt"], texts["run.log"])
        values = figures(texts["run.log"] + texts["edges.txt"])
    except SummaryError as error:
        print(f"summary.py: {folder}: {error}", file=sys.stderr)
        return 1
    print(f"cpu_s = {spent['user'] + spent['sys']:.2f}")
    print(f"timepoints_accepted = {spent['accepted']:.0f}")
    print(f"timepoints_rejected = {spent['rejected']:.0f}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
