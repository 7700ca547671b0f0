#!/usr/bin/env python3
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

import runner  # noqa: E402

STANDIN = os.path.join(HERE, "standin.spice")
OFFSET_CTRL = os.path.join(HERE, "offset_ctrl.v")
BIAS_MOS = os.path.join(HERE, "bias_mos.spice")
SWP_MOS = os.path.join(HERE, "swp_mos.spice")
JOBS = 2

PERIOD_PS = 1e12 / float(runner.CORNER["fc"])
EDGE_PS = 10       # edge of cmp.sp and dly.sp
CMP_STEP_PS = 2    # max_step of cmp.sp
DLY_STEP_PS = 5    # max_step of dly.sp

PREDICTIONS = {"pred_cmp_od_mv": 100, "pred_cmp_delay_ps": 700, "pred_td_code": 8, "pred_pw_code": 5,
               "pred_td_ps": 2300, "pred_tp_ps": 850, "pred_bias_ua": 9, "pred_vout_v": 2.0, "pred_pce_pct": 70,
               "pred_vce": 0.9, "pred_ripple_mv": 35, "pred_ibias_ua": 20, "pred_idrv_ua": 240, "pred_vddd_ua": 30}
NO_TRIP = "cmp: OUTN does not fall through vdd/2 in the sweep of LEG, so there is no trip point"
NOT_A_CODE = "dly: pred_td_code or pred_pw_code is not a code from 0 to 15"
UNDECIDED = "dly: a code was not decided, so the steps, ranges and monotonic flags are left out"
DLY_STEPS = ["td_step_max_ps", "td_step_min_ps", "tp_step_max_ps", "tp_step_min_ps", "td_range_ps", "tp_range_ps",
             "td_monotonic", "tp_monotonic"]


class Case:
    def __init__(self, name, deck, cells, check, standin=None, predictions=None, corner=None, listed=False,
                 project=runner.ROOT, params=None, controllers=()):
        self.name = name
        self.deck = deck
        self.cells = cells
        self.check = check
        self.standin = standin or {}
        self.predictions = PREDICTIONS if predictions is None else predictions
        self.corner = corner
        self.listed = listed
        self.project = project
        self.params = params
        self.controllers = controllers  # (name, parameters, source) compiled into the project first


def cells(*names, source=STANDIN, without_pin=None, without_lines=None):
    out = []
    for name in names:
        text = runner.subckt(source, name)
        if without_pin and without_pin[0] == name:
            text = runner.without_pin(text, without_pin[1])
        if without_lines:
            text = "\n".join(line for line in text.splitlines() if not line.startswith(without_lines))
        out.append(text)
    return out


def predictions(drop=None, **change):
    out = dict(PREDICTIONS, **change)
    out.pop(drop, None)
    return out


def table(start, steps):
    out = [start]
    for step in steps:
        out.append(out[-1] + step)
    return out


def fails_early(*texts):
    """A run that must stop with an error before any figure."""
    def check(r):
        r.fails()
        r.absent()
        for text in texts:
            r.says(text)
    return check


# COMPARATOR

def cmp_standin(trip_mv, od10, od30, od100, od300, iq_ua):
    return {"cmp_trip_mv": trip_mv, "cmp_delay_od10_ps": od10, "cmp_delay_od30_ps": od30,
            "cmp_delay_od100_ps": od100, "cmp_delay_od300_ps": od300, "cmp_iq_ua": iq_ua}


def cmp_delay(line_ps, od_mv):
    """The delay that cmp.sp reads from a line: LEG passes the trip point part-way through its edge."""
    return line_ps + EDGE_PS * (300 / (300 + od_mv) - 0.5)


def cmp_undecided(r, od, window_ps):
    r.near(f"delay_od{od}_rise_ps", window_ps + CMP_STEP_PS, 0.5)
    r.near(f"delay_od{od}_fall_ps", window_ps + CMP_STEP_PS, 0.5)
    r.says(f"delay_od{od}_rise_ps: OUTN did not fall within the window, not decided")
    r.says(f"delay_od{od}_fall_ps: OUTN did not rise within the window, not decided")


def cmp_decided(r, od, line_ps):
    for edge in ("rise", "fall"):
        r.near(f"delay_od{od}_{edge}_ps", cmp_delay(line_ps, od), 2)
        r.never_says(f"delay_od{od}_{edge}_ps: OUTN")


def cmp_window(r):
    r.passes()
    r.near("trip_mv", -595, 1)
    cmp_undecided(r, 10, PERIOD_PS)
    cmp_decided(r, 30, PERIOD_PS - 30)
    cmp_decided(r, 100, 700)
    cmp_decided(r, 300, 300)
    r.near("delay_ps", cmp_delay(700, 100), 2)
    r.near("delay_ratio", cmp_delay(700, 100) / 700, 0.003)
    r.never_says("delay_ps: OUTN")
    r.near("iq_ua", 10, 0.01)


def cmp_long_prediction(r):
    r.passes()
    r.near("trip_mv", 295, 1)
    cmp_undecided(r, 10, 10000)
    cmp_decided(r, 30, 10000 - 30)
    cmp_decided(r, 100, 7500)
    cmp_decided(r, 300, 300)
    r.near("delay_ps", 10000 + CMP_STEP_PS, 0.5)
    r.says("delay_ps: OUTN did not fall within the window, not decided")
    r.above("delay_ratio", 2)
    r.near("iq_ua", 20, 0.01)


def cmp_ratio_missing(r):
    r.absent("delay_ratio")


def cmp_ratio_refused(r):
    r.fails()
    r.absent("delay_ratio")


def cmp_cases():
    # The window is one period at 700 ps predicted and 10 ns at 5000 ps predicted. The line of
    # 10 mV ends 30 ps past the window and the line of 30 mV 30 ps inside it.
    at_period = cmp_standin(-595, PERIOD_PS + 30, PERIOD_PS - 30, 700, 300, 10)
    stretched = cmp_standin(295, 10000 + 30, 10000 - 30, 7500, 300, 20)
    plain = cells("cmp", "bias")
    return [
        Case("cmp_window", "cmp", plain, cmp_window, at_period),
        Case("cmp_long_prediction", "cmp", plain, cmp_long_prediction, stretched,
             predictions(pred_cmp_delay_ps=5000, pred_cmp_od_mv=10)),
        Case("cmp_trip_below_sweep", "cmp", plain, fails_early(NO_TRIP), dict(at_period, cmp_trip_mv=-605)),
        Case("cmp_trip_above_sweep", "cmp", plain, fails_early(NO_TRIP), dict(at_period, cmp_trip_mv=305)),
        Case("cmp_no_prediction", "cmp", plain, fails_early(), at_period, predictions(drop="pred_cmp_delay_ps")),
        Case("cmp_letters_prediction", "cmp", plain, fails_early(), at_period, predictions(pred_cmp_delay_ps="abc")),
        Case("cmp_zero_prediction", "cmp", plain, cmp_ratio_missing, at_period, predictions(pred_cmp_delay_ps=0)),
        Case("cmp_no_cell", "cmp", cells("bias"), fails_early("unknown subckt"), at_period),
        Case("cmp_cell_without_outn", "cmp", cells("cmp", "bias", without_pin=("cmp", "OUTN")), fails_early(),
             at_period),
        # ngspice reads 7oo as 7, so the deck cannot see it
        Case("cmp_garbled_prediction", "cmp", plain, cmp_ratio_refused, at_period,
             predictions(pred_cmp_delay_ps="7oo"), listed=True),
    ]


# DELAY LINES

def dly_standin(td, tp):
    out = {f"dly_td{k}_ps": v for k, v in enumerate(td)}
    out.update({f"dly_tp{k}_ps": v for k, v in enumerate(tp)})
    return out


def dly_codes(r, td, tp, codes=range(16)):
    for k in codes:
        r.near(f"td_code{k}_ps", td[k], 1)
        r.near(f"tp_code{k}_ps", tp[k], 1)


def dly_steps(td, tp, pw_code, td_steps, tp_steps, monotonic):
    def check(r):
        r.passes()
        dly_codes(r, td, tp)
        r.near("td_step_max_ps", max(td_steps), 1)
        r.near("td_step_min_ps", min(td_steps), 1)
        r.near("tp_step_max_ps", max(tp_steps), 1)
        r.near("tp_step_min_ps", min(tp_steps), 1)
        r.near("td_range_ps", td[15] - td[0], 1)
        r.near("tp_range_ps", tp[15] - tp[0], 1)
        r.near("td_monotonic", monotonic[0], 0)
        r.near("tp_monotonic", monotonic[1], 0)
        r.near("tp_ps", tp[pw_code], 1)
        r.near("tp_ratio", tp[pw_code] / PREDICTIONS["pred_tp_ps"], 0.002)
        r.never_says("not decided")
    return check


def dly_window(td, tp, window_ps, tp_at_prediction):
    def check(r):
        r.fails()
        r.says(UNDECIDED)
        r.absent(*DLY_STEPS)
        dly_codes(r, td, tp, range(13))
        r.near("td_code13_ps", window_ps - 30, 1)
        r.near("tp_code13_ps", window_ps + DLY_STEP_PS, 0.5)
        r.says("tp_code13_ps: P did not fall within the window, not decided")
        r.never_says("td_code13_ps: P")
        r.near("td_code14_ps", td[14], 1)
        r.near("tp_code14_ps", window_ps - 30 - td[14], 1)
        r.never_says("_code14_ps: P")
        r.near("td_code15_ps", window_ps + DLY_STEP_PS, 0.5)
        r.near("tp_code15_ps", window_ps + DLY_STEP_PS, 0.5)
        r.says("td_code15_ps: P did not rise within the window, not decided")
        r.says("tp_code15_ps: P did not fall within the window, not decided")
        tp_at_prediction(r)
    return check


def dly_cases():
    # Both tables step most at one end and least at the other, in the opposite order in the
    # second run, and one step of each table is 5 ps from zero. The pulse of code 15 ends after
    # 2 * (pred_td_ps + pred_tp_ps) but within the window of one period.
    td_steps_a, tp_steps_a = [200] + [100] * 13 + [5], [-5] + [80] * 13 + [160]
    td_steps_b, tp_steps_b = [-5] + [100] * 13 + [200], [160] + [80] * 13 + [5]
    td_a, tp_a = table(2500, td_steps_a), table(1200, tp_steps_a)
    td_b, tp_b = table(2500, td_steps_b), table(1200, tp_steps_b)

    # Code 13 rises 30 ps inside the window and falls past it, code 14 falls 30 ps inside it and
    # code 15 rises 30 ps past it.
    def edges(window_ps):
        td, tp = table(1000, [100] * 15), table(500, [50] * 15)
        td[13], tp[13] = window_ps - 30, 500
        td[14], tp[14] = 2000, window_ps - 30 - 2000
        td[15], tp[15] = window_ps + 30, 500
        return td, tp

    long_tp_ps = 5000
    long_window = 2 * (PREDICTIONS["pred_td_ps"] + long_tp_ps)
    td_p, tp_p = edges(PERIOD_PS)
    td_l, tp_l = edges(long_window)

    def decided_at_prediction(r):
        r.near("tp_ps", tp_p[5], 1)
        r.near("tp_ratio", tp_p[5] / PREDICTIONS["pred_tp_ps"], 0.002)
        r.never_says("tp_ps: P")

    def undecided_at_prediction(r):
        r.near("tp_ps", long_window + DLY_STEP_PS, 0.5)
        r.says("tp_ps: P did not fall within the window, not decided")
        r.above("tp_ratio", 2)

    plain = cells("dly", "bias", "drv")
    regular = dly_standin(table(1000, [100] * 15), table(500, [50] * 15))
    out = [
        Case("dly_steps_large_first", "dly", plain, dly_steps(td_a, tp_a, 5, td_steps_a, tp_steps_a, (1, 0)),
             dly_standin(td_a, tp_a)),
        Case("dly_steps_large_last", "dly", plain, dly_steps(td_b, tp_b, 0, td_steps_b, tp_steps_b, (0, 1)),
             dly_standin(td_b, tp_b), predictions(pred_td_code=15, pred_pw_code=0)),
        Case("dly_window_period", "dly", plain, dly_window(td_p, tp_p, PERIOD_PS, decided_at_prediction),
             dly_standin(td_p, tp_p)),
        Case("dly_window_long_prediction", "dly", plain,
             dly_window(td_l, tp_l, long_window, undecided_at_prediction), dly_standin(td_l, tp_l),
             predictions(pred_tp_ps=long_tp_ps, pred_td_code=13, pred_pw_code=13)),
    ]
    for name, value in (("td", 16), ("td", -1), ("td", 7.5), ("pw", 16), ("pw", -1), ("pw", 5.5)):
        label = str(value).replace("-", "minus_").replace(".", "p")
        out.append(Case(f"dly_{name}_code_{label}", "dly", plain, fails_early(NOT_A_CODE), regular,
                        predictions(**{f"pred_{name}_code": value})))
    out += [
        Case("dly_no_prediction", "dly", plain, fails_early(), regular, predictions(drop="pred_tp_ps")),
        Case("dly_letters_prediction", "dly", plain, fails_early(), regular, predictions(pred_td_ps="abc")),
        Case("dly_no_cell", "dly", cells("bias", "drv"), fails_early("unknown subckt"), regular),
        Case("dly_no_driver", "dly", cells("dly", "bias"), fails_early("unknown subckt"), regular),
        Case("dly_cell_without_p", "dly", cells("dly", "bias", "drv", without_pin=("dly", "P")), fails_early(),
             regular),
    ]
    return out


# BIAS

def bias_starts(r):
    r.passes()
    r.above("iunit_ua", 1)
    for name in ("iunit_v1p3_ua", "ibias_v1p3_ua", "iunit_v1p6_ua", "ibias_v1p6_ua", "iunit_v2p3_ua", "ibias_v2p3_ua"):
        r.above(name, 0)
    ibias, iunit = r.value("ibias_ua"), r.value("iunit_v2p0_ua")
    if ibias is not None:
        r.near("bias_ratio", ibias / PREDICTIONS["pred_bias_ua"], 1e-4)
    if iunit is not None:
        r.near("iunit_startup_ua", iunit, 0.01 * iunit)


def bias_stays_off(r):
    r.passes()
    r.above("iunit_ua", 1)
    r.below("iunit_startup_ua", 0.1)


def bias_cases():
    real = cells("bias", source=BIAS_MOS)
    return [
        Case("bias_startup", "bias", real, bias_starts),
        Case("bias_without_startup", "bias", cells("bias", source=BIAS_MOS, without_lines="XMS"), bias_stays_off),
        Case("bias_no_prediction", "bias", real, fails_early(), predictions=predictions(drop="pred_bias_ua")),
        Case("bias_letters_prediction", "bias", real, fails_early(), predictions=predictions(pred_bias_ua="nine")),
        Case("bias_no_cell", "bias", [], fails_early("unknown subckt")),
        Case("bias_cell_without_vbp", "bias", cells("bias", source=BIAS_MOS, without_pin=("bias", "VBP")),
             fails_early()),
    ]


# FLAGS

FLAG_SLOPE_V_PER_PS = 1.2e-3   # slope of LEG in flag.sp
FLAG_OWN_FF = 10               # the stand-in's own capacitance on each pin
FLAG_LOAD_FF = 20              # cload_ff of flag.sp


def flag_standin(on_mv, off_mv, drive_ua, iq_ua, leg_ff, vout_ff):
    return {"flag_on_offset_mv": on_mv, "flag_off_offset_mv": off_mv, "flag_drive_ua": drive_ua,
            "flag_iq_ua": iq_ua, "flag_leg_ff": leg_ff, "flag_vout_ff": vout_ff}


def flag_sample_ps(drive_ua, load_ff):
    """Hand estimate of the stand-in's sampling delay after its edge of GB: the charge of its own
    10 fF and the pin's load to 10 mV below vdd/4, over its drive current."""
    vdd = float(runner.CORNER["vdd"])
    return (FLAG_OWN_FF + load_ff) * 1e-15 * (vdd / 4 - 0.01) / (drive_ua * 1e-6) * 1e12


def flag_lags(on_mv, off_mv, drive_ua, iq_ua, leg_ff, vout_ff):
    # FON samples on_mv / slope before its crossing when on_mv is above zero, FOFF off_mv / slope
    # after it; both sample flag_sample_ps after the gate's midpoint. The resolution is 600 ps over
    # 9 halvings.
    def check(r):
        r.passes()
        for load, suffix in ((0, ""), (FLAG_LOAD_FF, "_load")):
            sample = flag_sample_ps(drive_ua, load)
            r.near(f"fon_lag{suffix}_ps", sample - on_mv / FLAG_SLOPE_V_PER_PS / 1e3, 3)
            r.near(f"foff_lag{suffix}_ps", sample + off_mv / FLAG_SLOPE_V_PER_PS / 1e3, 3)
        # within 15 %, so that a halved or doubled shift fails
        shift = flag_sample_ps(drive_ua, FLAG_LOAD_FF) - flag_sample_ps(drive_ua, 0)
        r.near("fon_load_shift_ps", shift, 0.15 * shift)
        r.near("foff_load_shift_ps", shift, 0.15 * shift)
        r.near("cload_ff", FLAG_LOAD_FF, 0)
        r.near("iq_vdda_ua", iq_ua, 0.01)
        r.near("kick_leg_fc", leg_ff * 2.0, 0.02)
        r.near("kick_vout_fc", vout_ff * 2.0, 0.02)
    return check


def flag_cases():
    plain = cells("flag", "drv") + cells("swp", source=SWP_MOS)
    regular = flag_standin(0, 0, 1000, 5, 1, 2)
    return [
        # 10 ps and 20 ps of shift from 20 fF at 1 mA and 0.5 mA, against the hand estimate
        Case("flag_lags_on_early", "flag", plain, flag_lags(24, -36, 1000, 5, 1, 2), flag_standin(24, -36, 1000, 5, 1, 2)),
        Case("flag_lags_on_late", "flag", plain, flag_lags(-36, 24, 500, 10, 2, 1), flag_standin(-36, 24, 500, 10, 2, 1)),
        Case("flag_no_cell", "flag", cells("drv") + cells("swp", source=SWP_MOS), fails_early("unknown subckt"), regular),
        Case("flag_no_driver", "flag", cells("flag") + cells("swp", source=SWP_MOS), fails_early("unknown subckt"), regular),
        Case("flag_cell_without_foff", "flag", cells("flag", without_pin=("flag", "FOFF")) + cells("drv") +
             cells("swp", source=SWP_MOS), fails_early(), regular),
        Case("flag_no_fc", "flag", plain, fails_early(), regular,
             corner={k: v for k, v in runner.CORNER.items() if k != "fc"}),
    ]


# STEADY BENCH

STEADY_PROJECT = os.path.join(runner.ROOT, runner.WORK, "project-steady")
SEARCH_PERIODS = 18    # six decisions of the controller
STEADY_PERIODS = {"search_periods": SEARCH_PERIODS, "settle_periods": 2, "measured_periods": 3}
CONTROLLER = {"CYCLES": SEARCH_PERIODS}
# Each row's limit, and +1 for a minimum or -1 for a maximum
ROWS = {"pce_pct": (60, 1), "vce": (0.85, 1), "qrev_pct": (5, -1), "ripple_mv": (100, -1), "ibias_ua": (100, -1)}
STEADY_IQ_UA = 20
NOT_SETTLED = "steady: the search did not settle within its periods"
NO_CONDUCTION = "steady: the switches carried"

# From start codes 8 and 5 the search holds TD 8, PW 5 on leg A and TD 6, PW 8 on leg B, so that
# a swap of the legs or of the bit order shows in the printed codes.
FLAG_TARGETS = {"steady_td_a": 8, "steady_stop_a": 13, "steady_td_b": 6, "steady_stop_b": 14}
HELD_CODES = {"td_a": 8, "pw_a": 5, "td_b": 6, "pw_b": 8}

# PREDICTED CODES by mos, in the form that powrix size writes: TD and PW at mos -1, 0 and +1, and
# -1 at any other mos. Every bit is set at one corner and clear at another. With the flags of
# FLAG_TARGETS each start gives a first decision of its own (td A, stop A, td B, stop B), and the
# search then holds HELD_CODES from all three.
START_CODES = {-1: (3, 9), 0: (8, 5), 1: (12, 2)}
FIRST_DECISION = {-1: (7, 16, 7, 16), 0: (4, 17, 4, 17), 1: (8, 10, 8, 18)}
SEARCH_LINE = re.compile(r"^search: period \d+, leg A td (\d+) stop (\d+) \(early \d, late \d\), "
                         r"leg B td (\d+) stop (\d+) \(early \d, late \d\)", re.M)
NO_CODES = "steady: no predicted codes for mos = {} in predicted.spice"

# Hand calculation of the charge through swp A in one period. The source's EMF, 2.5 V sin(wt),
# drives the loop of rsrc (20 Ohm), the low side (1 Ohm) and swp A against VOUT, which the decap
# holds at pred_vout_v (2 V). The switch's gate is at 0 V, and its current in the linear region
# is beta ((vsg - vt) vsd - vsd^2 / 2) with the source at the higher of LEG and VOUT. beta =
# 22.5 mA/V^2 and vt = 0.81 V meet a DC run of the cell at tt, 1.363 mA with the leg 50 mV above
# VOUT and 1.307 mA with it 50 mV below, within 0.5 %. The gate edges of 10 ps are left out.
SOURCE_PEAK_V = float(runner.CORNER["vamp"])          # 2.5 V
LOOP_OHM = float(runner.CORNER["rsrc"]) + 1           # 21 Ohm
VOUT_V = PREDICTIONS["pred_vout_v"]                   # 2 V
BETA = 22.5e-3                                        # A/V^2
VT_V = 0.81
OMEGA = 2 * math.pi * float(runner.CORNER["fc"])
RISE_PS = 1e12 * math.asin(VOUT_V / SOURCE_PEAK_V) / OMEGA                # 1024.9 ps
FALL_PS = 1e12 * (math.pi - math.asin(VOUT_V / SOURCE_PEAK_V)) / OMEGA    # 2447.3 ps


def swp_current(emf):
    """Current of swp A for an EMF less VOUT, forward positive.

    With x = |v(LEG) - v(VOUT)|, k = LOOP_OHM beta and a = VOUT - vt, the loop gives
    |emf| = k (a x +- x^2 / 2) + x, + forward (LEG is the source, vsg = VOUT + x) and - in reverse.
    """
    k, a = LOOP_OHM * BETA, VOUT_V - VT_V
    if emf >= 0:
        x = (math.sqrt((k * a + 1) ** 2 + 2 * k * emf) - (k * a + 1)) / k
        return BETA * (a * x + x * x / 2)
    x = ((k * a + 1) - math.sqrt((k * a + 1) ** 2 + 2 * k * emf)) / k
    return -BETA * (a * x - x * x / 2)


def hand_qrev_pct(on_ps, off_ps, steps=20000):
    """Reverse over forward charge of swp A, in %, with its gate on from on_ps to off_ps.

    Leg B sits at VSS through the low side over the whole window, so the current is forward while
    the EMF is above VOUT and reverse below it.
    """
    step = (off_ps - on_ps) * 1e-12 / steps
    forward = reverse = 0.0
    for k in range(steps):
        current = swp_current(SOURCE_PEAK_V * math.sin(OMEGA * (on_ps * 1e-12 + (k + 0.5) * step)) - VOUT_V)
        if current > 0:
            forward += current * step
        else:
            reverse -= current * step
    return 100 * reverse / forward


def steady_standin(on_ps, off_ps, gates=1, flags=1):
    return dict(FLAG_TARGETS, steady_on_ps=on_ps, steady_off_ps=off_ps, steady_gates=gates, steady_flags=flags,
                steady_iq_ua=STEADY_IQ_UA)


def steady_settled(r, start=(PREDICTIONS["pred_td_code"], PREDICTIONS["pred_pw_code"])):
    r.passes()
    r.near("start_td", start[0], 0)
    r.near("start_pw", start[1], 0)
    r.near("search_settled", 1, 0)
    for name, code in HELD_CODES.items():
        r.near(name, code, 0)
    r.never_says(NOT_SETTLED)


def steady_charge(qrev_pct):
    # Within 10 % of the hand calculation, so that a doubled or halved reverse charge and
    # forward and reverse swapped all fail
    def check(r):
        steady_settled(r)
        r.near("vout_v", VOUT_V, 0.01)
        r.near("qrev_pct", qrev_pct, 0.1 * qrev_pct)
        r.near("ibias_ua", STEADY_IQ_UA, 0.01)
        r.never_says(NO_CONDUCTION)
    return check


def steady_started_at(vout):
    def check(r):
        steady_settled(r)
        r.near("vout_v", vout, 0.002)
        r.never_says("not at the predicted output")
    return check


def steady_unsettled(r):
    r.passes()
    r.near("search_settled", 0, 0)
    r.says(NOT_SETTLED)
    for name, (limit, sense) in ROWS.items():
        (r.below if sense > 0 else r.above)(name, limit)


def steady_no_conduction(r):
    steady_settled(r)
    r.near("qrev_pct", 100, 0)
    r.says(NO_CONDUCTION)


def no_passing_figure(r):
    for name, (limit, sense) in ROWS.items():
        for value in r.figures.get(name, []):
            if (value - limit) * sense >= 0:
                r.problems.append(f"{name} = {value:g} passes its row")


def refused_or_incomplete(r):
    no_passing_figure(r)
    if r.rc == 0 and all(name in r.figures for name in ROWS):
        r.problems.append("ngspice exited with 0 and printed every figure")


def refused_naming(text):
    def check(r):
        refused_or_incomplete(r)
        r.says(text)
    return check


def by_mos(codes):
    """A code as predicted.spice gives it: its value at mos -1, 0 and +1, and -1 at any other mos."""
    ss, tt, ff = codes
    return f"{{mos == -1 ? {ss} : (mos == 0 ? {tt} : (mos == 1 ? {ff} : -1))}}"


CODES_BY_MOS = predictions(pred_td_code=by_mos(START_CODES[m][0] for m in (-1, 0, 1)),
                           pred_pw_code=by_mos(START_CODES[m][1] for m in (-1, 0, 1)))


def at_mos(mos):
    return dict(runner.CORNER, mos=str(mos))


def own_project(name):
    return os.path.join(runner.ROOT, runner.WORK, f"project-{name}")


def first_decision(r, want):
    found = SEARCH_LINE.search(r.out)
    got = tuple(int(x) for x in found.groups()) if found else None
    if got != want:
        r.problems.append(f"first decision (td A, stop A, td B, stop B) {got}, not {want}")


def steady_starts(mos):
    # The controller's own line, the pins before the first decision, the first decision and the
    # held codes all follow from the corner's start codes
    td, pw = START_CODES[mos]

    def check(r):
        steady_settled(r, (td, pw))
        r.says(f"start: td {td} pw {pw}")
        first_decision(r, FIRST_DECISION[mos])
    return check


def start_refused(deck, started, wanted):
    """The deck stops once the pins show other start codes than it gave, and names both."""
    def check(r):
        r.fails()
        r.says(f"{deck}: the controller started from {started}, not from {wanted}")
        r.absent(*ROWS)
    return check


def start_kept(deck, td, pw):
    def check(r):
        r.passes()
        r.near("start_td", td, 0)
        r.near("start_pw", pw, 0)
        r.never_says(f"{deck}: the controller started from")
    return check


def steady_cases():
    block = cells("rect144") + cells("swp", source=SWP_MOS)
    renamed = [block[0].replace("XswpA ", "XhighA "), block[1]]
    fine = dict(STEADY_PERIODS, max_step="50p")
    coarse = dict(STEADY_PERIODS, max_step="100p")
    late_off = (1200, FALL_PS + 250)           # 8.24 pC forward, 0.760 pC back: 9.22 %
    early_on = (RISE_PS - 300, FALL_PS + 100)  # 8.58 pC forward, 1.22 pC back: 14.2 %
    exact = (RISE_PS, FALL_PS)
    plain = steady_standin(*exact)
    common = {"project": STEADY_PROJECT, "params": coarse}
    return [
        Case("steady_charge_late_off", "steady", block, steady_charge(hand_qrev_pct(*late_off)),
             steady_standin(*late_off), project=STEADY_PROJECT, params=fine),
        Case("steady_charge_early_on", "steady", block, steady_charge(hand_qrev_pct(*early_on)),
             steady_standin(*early_on), project=STEADY_PROJECT, params=fine),
        # A start 5 mV above the prediction is taken as the deck's own start, not as a failed one
        Case("steady_start_offset", "steady", block, steady_started_at(VOUT_V + 0.005), plain, project=STEADY_PROJECT,
             params=dict(coarse, start_offset="5m")),
        Case("steady_flags_high", "steady", block, steady_unsettled, steady_standin(*exact, flags=2), **common),
        Case("steady_flags_low", "steady", block, steady_unsettled, steady_standin(*exact, flags=0), **common),
        Case("steady_gates_off", "steady", block, steady_no_conduction, steady_standin(*exact, gates=0), **common),
        Case("steady_no_prediction", "steady", block, fails_early(), plain, predictions(drop="pred_pce_pct"),
             **common),
        Case("steady_no_vout_prediction", "steady", block, fails_early(), plain, predictions(drop="pred_vout_v"),
             **common),
        Case("steady_letters_prediction", "steady", block, fails_early(), plain,
             predictions(pred_ibias_ua="abc"), **common),
        Case("steady_no_cell", "steady", block[1:], fails_early("unknown subckt"), plain, **common),
        Case("steady_renamed_switch", "steady", renamed, refused_or_incomplete, plain, **common),
        # vvp cannot open the program and ngspice runs on; the controller's running pin never rises,
        # and the deck must stop and name the cause
        Case("steady_no_controller_refused", "steady", block, refused_naming("no controller ran"), plain,
             project=os.path.join(runner.ROOT, runner.WORK, "steady_no_controller_refused"), params=coarse),
        # The coldstart deck reads the same running pin; 20 ns of its run are enough to see it low
        Case("coldstart_no_controller_refused", "coldstart", block, fails_early("no controller ran"), plain,
             project=os.path.join(runner.ROOT, runner.WORK, "coldstart_no_controller_refused"),
             params={"t_cold": "20n", "max_step": "100p", "vout_warm": "2"}),
    ]


def start_cases():
    block = cells("rect144") + cells("swp", source=SWP_MOS)
    plain = steady_standin(RISE_PS, FALL_PS)
    coarse = dict(STEADY_PERIODS, max_step="100p")
    short = {"search_periods": 3, "settle_periods": 0, "measured_periods": 1, "max_step": "100p"}
    out = []

    # Each corner's own codes, and no codes at mos just past -1 and +1
    for mos, label in ((-1, "minus_1"), (0, "0"), (1, "plus_1")):
        out.append(Case(f"steady_start_mos_{label}", "steady", block, steady_starts(mos), plain, CODES_BY_MOS,
                        at_mos(mos), project=STEADY_PROJECT, params=coarse))
    for mos, label in ((2, "2"), (-2, "minus_2")):
        out.append(Case(f"steady_no_codes_mos_{label}", "steady", block, fails_early(NO_CODES.format(mos)), plain,
                        CODES_BY_MOS, at_mos(mos), project=STEADY_PROJECT, params=coarse))

    # Start codes that no code can take, and parameters left out, which ngspice cannot substitute
    for name, value in (("td", 16), ("td", -1), ("td", 7.5), ("pw", 16), ("pw", -1), ("pw", 5.5)):
        label = str(value).replace("-", "minus_").replace(".", "p")
        out.append(Case(f"steady_{name}_code_{label}", "steady", block, fails_early(NO_CODES.format(0)), plain,
                        predictions(**{f"pred_{name}_code": value}), project=STEADY_PROJECT, params=coarse))
    for name in ("td", "pw"):
        out.append(Case(f"steady_no_{name}_code", "steady", block, fails_early(f"Undefined parameter [pred_{name}_code]"),
                        plain, predictions(drop=f"pred_{name}_code"), project=STEADY_PROJECT, params=coarse))

    # A controller that drives its start codes plus an offset of one code on one pin group, on
    # each leg and in each direction. With no offset the deck runs on.
    wanted = "the predicted TD 8, PW 5"
    for name, offsets, started in (
            ("none", {}, None),
            ("td_a_up", {"TD_A": 1}, "TD 9, PW 5 on leg A and TD 8, PW 5 on leg B"),
            ("pw_a_down", {"PW_A": -1}, "TD 8, PW 4 on leg A and TD 8, PW 5 on leg B"),
            ("td_b_down", {"TD_B": -1}, "TD 8, PW 5 on leg A and TD 7, PW 5 on leg B"),
            ("pw_b_up", {"PW_B": 1}, "TD 8, PW 5 on leg A and TD 8, PW 6 on leg B")):
        check = start_kept("steady", 8, 5) if started is None else start_refused("steady", started, wanted)
        out.append(Case(f"steady_start_offset_{name}", "steady", block, check, plain,
                        project=own_project(f"steady_start_offset_{name}"), params=short,
                        controllers=[("steady_ctrl", offsets, OFFSET_CTRL)]))

    # COLD START from the deck's own codes, held for the whole run by START
    cold = {"t_cold": "140n", "max_step": "100p", "vout_warm": "2"}
    held = [("coldstart_ctrl", {"START": 90}, None)]

    def cold_starts(td, pw):
        def check(r):
            r.passes()
            r.near("start_td", td, 0)
            r.near("start_pw", pw, 0)
            r.says(f"start: td {td} pw {pw}")
            for name, code in (("cold_td_a", td), ("cold_pw_a", pw), ("cold_td_b", td), ("cold_pw_b", pw)):
                r.near(name, code, 0)
        return check

    out += [
        Case("coldstart_start_codes", "coldstart", block, cold_starts(11, 6), plain,
             project=own_project("coldstart_start_codes"), params=dict(cold, cold_td="11", cold_pw="6"),
             controllers=held),
        Case("coldstart_start_default", "coldstart", block, cold_starts(0, 0), plain,
             project=own_project("coldstart_start_default"), params=cold, controllers=held),
        Case("coldstart_start_offset", "coldstart", block,
             start_refused("coldstart", "TD 5, PW 6 on leg A and TD 5, PW 7 on leg B", "cold_td 5, cold_pw 6"), plain,
             project=own_project("coldstart_start_offset"), params=dict(cold, cold_td="5", cold_pw="6"),
             controllers=[("coldstart_ctrl", {"PW_B": 1}, OFFSET_CTRL)]),
    ]
    for td, pw in ((16, 0), (0, 16), (-1, 0), (0, -1), (2.5, 0), (0, 2.5)):
        label = f"{td}_{pw}".replace("-", "minus_").replace(".", "p")
        out.append(Case(f"coldstart_codes_{label}", "coldstart", block,
                        fails_early(f"coldstart: the start codes cold_td {td:g} and cold_pw {pw:g} are not whole codes "
                                    "from 0 to 15"), plain,
                        project=own_project(f"coldstart_codes_{label}"), params=dict(cold, cold_td=str(td),
                                                                                     cold_pw=str(pw))))

    # LOAD STEP: the shortest windows that its measures allow
    step = {"search_periods": 6, "settle_periods": 4, "low_periods": 11, "high_periods": 11, "max_step": "100p"}
    out += [
        Case("loadstep_start_mos_plus_1", "loadstep", block, start_kept("loadstep", *START_CODES[1]), plain,
             CODES_BY_MOS, at_mos(1), project=STEADY_PROJECT, params=step),
        Case("loadstep_no_codes_mos_2", "loadstep", block,
             fails_early("loadstep: no predicted codes for mos = 2 in predicted.spice"), plain, CODES_BY_MOS, at_mos(2),
             project=STEADY_PROJECT, params=step),
        Case("loadstep_start_offset", "loadstep", block,
             start_refused("loadstep", "TD 7, PW 5 on leg A and TD 8, PW 5 on leg B", wanted), plain,
             project=own_project("loadstep_start_offset"), params=step,
             controllers=[("steady_ctrl", {"TD_A": -1}, OFFSET_CTRL)]),
    ]
    return out


# RUNNER

def refused(call, text):
    try:
        call()
    except runner.RunnerError as error:
        return [] if text in str(error) else [f"refused with '{error}'"]
    return ["not refused"]


def figure_checks():
    problems = []
    result = runner.Result(0, "x = 1.5\ny = 1O5\nz = 3\nz = 4\n", "")
    result.near("x", 1.549, 0.05)
    result.above("x", 1.499)
    result.below("x", 1.501)
    if result.problems:
        problems.append(f"inside the tolerance: {result.problems}")

    past = [
        (lambda r: r.near("x", 1.551, 0.05), "not 1.551 +- 0.05"),
        (lambda r: r.above("x", 1.5), "not above"),
        (lambda r: r.below("x", 1.5), "not below"),
        (lambda r: r.value("y"), "y is no number"),
        (lambda r: r.value("z"), "z printed 2 times"),
        (lambda r: r.value("w"), "w printed 0 times"),
    ]
    for check, want in past:
        result.problems = []
        check(result)
        if not any(want in problem for problem in result.problems):
            problems.append(f"no '{want}' in {result.problems}")

    # A run that the time-out stopped fails even a case that wants no figure and a non-zero exit
    late = runner.Result(-1, "", "", late=True)
    if not any("stopped after" in problem for problem in late.problems):
        problems.append(f"a stopped run has the problems {late.problems}")
    return problems


def substitution_checks(folder):
    deck = os.path.join(folder, "root.sp")
    with open(deck, "w") as handle:
        handle.write("title\n.param periods=30 max_step=50p\n.model m d_cosim sim_args=[\"$ROOT/a\" \"${ROOT}/b\"]\n"
                     ".control\nset num_threads=1\n.endc\n.end\n")
    text = runner.deck_text(deck, folder, runner.CORNER, "/project", {"periods": 4})
    want = [".param periods=4 max_step=50p", 'sim_args=["/project/a" "/project/b"]']
    return [f"no '{line}'" for line in want if line not in text]


def runner_checks():
    with tempfile.TemporaryDirectory() as folder:
        nokit = os.path.join(folder, "nokit", "libs.tech", "ngspice")
        os.makedirs(nokit)
        open(os.path.join(nokit, ".spiceinit"), "w").close()
        deck = os.path.join(folder, "deck.sp")
        with open(deck, "w") as handle:
            handle.write("title\n.control\nop\n.endc\n.end\n")
        steady = os.path.join(runner.ROOT, "benches", "steady.sp")
        script = subprocess.run([sys.executable, os.path.abspath(__file__)], capture_output=True, text=True,
                                env={k: v for k, v in os.environ.items() if k != "PDK_ROOT"})
        return [
            ("runner_no_pdk_root", refused(lambda: runner.kit_root({}), "PDK_ROOT is not set")),
            ("runner_nokit", refused(lambda: runner.kit_root({"PDK_ROOT": folder}), "no ihp-sg13g2 under")),
            ("runner_no_ngspice", refused(lambda: runner.ngspice({"PATH": folder}), "ngspice is not on PATH")),
            ("runner_deck_on_all_threads", refused(lambda: runner.deck_text(deck, folder, runner.CORNER),
                                                   "has no 'set num_threads=1'")),
            ("runner_no_subckt", refused(lambda: runner.subckt(STANDIN, "swn"), "has no subckt swn")),
            ("runner_figures", figure_checks()),
            ("runner_root_and_params", substitution_checks(folder)),
            ("runner_unknown_param", refused(lambda: runner.deck_text(steady, folder, runner.CORNER,
                                                                      params={"no_such_periods": 1}),
                                             "has 0 .param lines with no_such_periods")),
            ("runner_no_iverilog", refused(lambda: runner.controller(folder, {}, {"PATH": folder}),
                                           "iverilog is not on PATH")),
            ("script_without_pdk_root", [] if script.returncode == 1 and "PDK_ROOT is not set" in script.stderr
             else [f"exit {script.returncode}, stderr '{script.stderr.strip()}'"]),
        ]


def main():
    try:
        runner.kit_root(os.environ)
        runner.ngspice(os.environ)
    except runner.RunnerError as error:
        print(f"test_benches: {error}", file=sys.stderr)
        return 1

    start = time.time()
    cases = cmp_cases() + dly_cases() + flag_cases() + bias_cases() + steady_cases() + start_cases()
    only = sys.argv[1:]
    cases = [c for c in cases if not only or any(c.name.startswith(o) for o in only)]
    if not cases:
        print(f"test_benches: no case starts with {' or '.join(only)}", file=sys.stderr)
        return 1

    # One controller for the steady cases, compiled as make emit does
    if any(c.project == STEADY_PROJECT for c in cases):
        shutil.rmtree(STEADY_PROJECT, ignore_errors=True)
        try:
            runner.controller(STEADY_PROJECT, CONTROLLER)
        except runner.RunnerError as error:
            print(f"test_benches: {error}", file=sys.stderr)
            return 1

    def go(case):
        for name, parameters, source in case.controllers:
            try:
                runner.controller(case.project, parameters, name=name, source=source)
            except runner.RunnerError as error:
                return case, [str(error)]
        result = runner.run(case.name, case.deck, case.cells, case.standin, case.predictions, case.corner,
                            project=case.project, params=case.params)
        case.check(result)
        return case, result.problems

    def report(case, problems):
        if case.listed and problems:
            line = f"listed miss  {case.name}: {'; '.join(problems)}"
        elif case.listed:
            line = f"ok           {case.name} (listed as a miss, passes now)"
        elif problems:
            line = f"FAILED       {case.name}: {'; '.join(problems)}"
        else:
            line = f"ok           {case.name}"
        print(line, flush=True)
        return case.listed and bool(problems), not case.listed and bool(problems)

    outcomes = []
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        for case, problems in pool.map(go, cases):
            outcomes.append(report(case, problems))
    if not only:
        for name, problems in runner_checks():
            outcomes.append(report(Case(name, None, None, None), problems))
    missed = sum(m for m, _ in outcomes)
    failed = sum(f for _, f in outcomes)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"test_benches: {len(outcomes) - failed - missed} ok, {failed} failed, {missed} listed misses; "
          f"wall {time.time() - start:.1f} s, CPU of the runs {used.ru_utime + used.ru_stime:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
