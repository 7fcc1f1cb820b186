#!/usr/bin/env python3
# =============================================================================
# datasheet.py: datasheet tables and model records from runs
# =============================================================================
import argparse
import csv
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from basref import kit  # noqa: E402
from basref.trim import (TAP_DONE_V, TAP_FINAL_V, TAP_STEP_V, TAP_TARGET_V,  # noqa: E402
                         TAP_VERIFY_V, TAP_WINDOW_V, TARGET_V)

TEMPLATE = ROOT / "tools" / "datasheet.rst.in"
OUTPUT   = ROOT / "doc" / "datasheet.rst"
CONFIG   = "signoff/basref.toml"
CORNERS  = ("tt_1v80_27", "ss_1v62_m40", "ff_1v98_125")
LIMIT_MV = 5.0
TAP_LIMIT_MV = 3.75
PNG_MAX  = 200_000

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
CONDITION = re.compile(r"^\* vdd=(\S+) temp=(\S+) iload=(\S+)")
RUN_CONDITION = re.compile(r"_(cload|iload|temp|vdd|sample)_([^_]+)")

# Start-up cases in the order the startup bench prints them
STARTUP_CASES = ("10 us ramp", "1 ms ramp")


class DatasheetError(RuntimeError):
    """A run that the datasheet needs failed or left nothing to read."""


# -----------------------------------------------------------------------------
# Runs and their logs
# -----------------------------------------------------------------------------
def run(command):
    print("+ " + " ".join(command), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"{' '.join(command)} failed ({done.returncode}):\n"
                             + (done.stdout + done.stderr)[-2000:])
    return done.stdout


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: not finite: {text!r}")
    return value


def command_log(path):
    """Figures of a command bench's log, each with the condition line above it."""
    if not path.is_file():
        raise DatasheetError(f"missing log {path}")
    figures, condition = [], None
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        if line.startswith("*"):
            match = CONDITION.match(line)
            if match:
                condition = tuple(number(v, path) for v in match.groups())
            continue
        match = FIGURE.match(line)
        if not match:
            raise DatasheetError(f"{path}: unparsed line {line!r}")
        figures.append((match.group(1), number(match.group(2), path), condition))
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def sample_folders(folder, corner, count):
    paths = [folder / f"{corner}_sample_{n}" for n in range(1, count + 1)]
    missing = [p for p in paths if not p.is_dir()]
    if missing:
        raise DatasheetError(f"{len(missing)} sample runs missing, first {missing[0]}")
    return paths


def model_set(corner, samples, jobs, out, reuse=False):
    """The model alone on every die of the set: its untrimmed and trimmed errors."""
    folder = out / f"model_fit_{corner}"
    if not reuse:
        run(["signoff", "sim", CONFIG, "model_fit", "--corner", corner, "--samples", str(samples),
             "-j", str(jobs), "--out", str(folder)])
    dies = []
    for path in sample_folders(folder / "spec" / "model_fit", corner, samples):
        figures = command_log(path / "command.log")
        die = {"untrimmed": [v for n, v, _ in figures if n == "untrimmed_mv"],
               "trimmed": {c: v for n, v, c in figures if n == "model_error_mv"},
               "tap_trimmed": {c: v for n, v, c in figures if n == "model_tap_error_mv"},
               "vn": [v for n, v, _ in figures if n == "vn_uvrms"]}
        if (len(die["untrimmed"]) != 2 or len(die["trimmed"]) != 78 or len(die["tap_trimmed"]) != 78
                or len(die["vn"]) != 1):
            raise DatasheetError(f"{path}: expected 2 untrimmed, 78 trimmed, 78 tap trimmed "
                                 "and 1 noise figures")
        dies.append(die)
    return dies


def untrimmed_set(corner, samples, jobs, out, reuse=False):
    """The transistors' untrimmed error at -40 and 125 C on every die of the set."""
    folder = out / f"untrimmed_{corner}"
    if not reuse:
        run(["signoff", "sim", CONFIG, "untrimmed", "--corner", corner, "--samples", str(samples),
             "--at", "temp=-40,125", "-j", str(jobs), "--out", str(folder)])
    values = {}
    for temp in ("-40.0", "125.0"):
        values[temp] = []
        for n in range(1, samples + 1):
            log = folder / "spec" / "untrimmed" / f"{corner}_temp_{temp}_sample_{n}" / "run.log"
            if not log.is_file():
                raise DatasheetError(f"missing log {log}")
            found = [line for line in log.read_text().splitlines() if line.startswith("error_mv = ")]
            if len(found) != 1:
                raise DatasheetError(f"{log}: {len(found)} error_mv lines, not one")
            values[temp].append(number(found[0].split("=")[1].strip(), log))
    return values


def transistor_trims(report, corner, figure="error_mv"):
    """The sign-off run's trimmed errors (or tap_error_mv) of its 30 dies at one corner."""
    folder = report / "spec" / "trim"
    paths = sorted(folder.glob(f"{corner}_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if not paths:
        raise DatasheetError(f"no trim runs of {corner} in {folder}")
    dies = []
    for path in paths:
        figures = command_log(path / "command.log")
        trimmed = {c: v for n, v, c in figures if n == figure}
        if len(trimmed) != 78:
            raise DatasheetError(f"{path}: {len(trimmed)} {figure} conditions, not 78")
        dies.append(trimmed)
    return dies


def run_where(name):
    """A run folder's name as the sign-off values write a place: corner, then key=value."""
    match = RUN_CONDITION.search(name)
    corner = name[:match.start()] if match else name
    parts = [f"sample {v}" if k == "sample" else f"{k}={v}" for k, v in RUN_CONDITION.findall(name)]
    return " ".join([corner] + parts)


def run_figures(folder, figure, count, condition=""):
    """`count` values of one figure from the run.log of every run in a bench's folder
    whose name holds `condition` (a key_value part of the name, as cload_500p)."""
    runs = sorted(p for p in folder.iterdir() if p.is_dir() and condition in p.name) if folder.is_dir() else []
    if not runs:
        raise DatasheetError(f"no runs in {folder}" + (f" with {condition}" if condition else ""))
    values = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise DatasheetError(f"missing log {log}")
        found = [line for line in log.read_text().splitlines() if line.startswith(f"{figure} =")]
        if len(found) != count:
            raise DatasheetError(f"{log}: {len(found)} {figure} lines, not {count}")
        values.append((run_where(run.name), [number(f.split("=", 1)[1].strip(), log) for f in found]))
    return values


def startup_cases(report):
    """Each start-up case's settling by corner, as rows named for their case.

    The values' file lists a row's figures without their case, and drops a repeated
    value, so the cases are read from the startup runs' logs: the settling rows' own,
    at 500 pF (the peak rows add runs at 50 pF)."""
    cases = {}
    for figure, row in (("settle_us", "startup"), ("tap_settle_us", "tap_settling")):
        for where, values in run_figures(report / "spec" / "startup", figure, len(STARTUP_CASES),
                                         "cload_500p"):
            for case, value in zip(STARTUP_CASES, values):
                cases.setdefault(f"{row} ({case})", []).append((where, value, "us"))
    return cases


def check_cases(rows, cases):
    """The logs' start-up times must be the values' own, else they come from another run."""
    for row in ("startup", "tap_settling"):
        logged = {v for name, values in cases.items() if name.startswith(row + " (") for _, v, _ in values}
        listed = {v for _, v, _ in need(rows, row)}
        if logged != listed:
            raise DatasheetError(f"the startup logs' {row} times {sorted(logged)} are not the "
                                 f"sign-off values' {sorted(listed)}")


def tap_source_resistance(report):
    """The worst (largest) vtap source resistance of the noise runs, with its place."""
    values = [(where, v[0]) for where, v in run_figures(report / "spec" / "noise", "tap_rout_kohm", 1)]
    return max(values, key=lambda pair: pair[1])


# -----------------------------------------------------------------------------
# Sign-off values
# -----------------------------------------------------------------------------
def signoff_values(report):
    path = report / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"missing {path}: run signoff run {CONFIG}")
    rows = {}
    with open(path, newline="") as f:
        for record in csv.DictReader(f):
            where = record["where"]
            value = number(record["value"], f"{path}: {record['row']} at {where}")
            rows.setdefault(record["row"], []).append((where, value, record["unit"]))
    run_date = datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
    return rows, run_date


def typical(values):
    """Median at tt on the nominal die, else over tt's dies."""
    nominal = [v for w, v, _ in values if w.startswith("tt_1v80_27") and "sample" not in w]
    tt = nominal or [v for w, v, _ in values if w.startswith("tt_1v80_27")]
    return float(np.median(tt)) if tt else None


def extremes(values):
    low = min(values, key=lambda r: r[1])
    high = max(values, key=lambda r: r[1])
    return low, high


# Electrical characteristics: parameter, row, conditions, limit, digits (None: yes or no)
ELECTRICAL = [
    ("Trimmed output error", "trimmed_error", "1.62-1.98 V, -40 to 125 C, 0/100 uA, 30 dies a corner", "-5 to +5 mV", 2),
    ("Trimmed output error, nominal die", "trim_typical", "tt, same conditions", "-5 to +5 mV", 2),
    ("Untrimmed output error", "untrimmed_in_range", "ss, 1.62 V, -40/125 C, code 32, 30 dies", "-46.5 to +46.5 mV", 2),
    ("Open-loop gain", "open_loop_gain", "-40/27/125 C, 50-500 pF, 0-100 uA", ">= 70 dB", 1),
    ("Phase margin", "phase_margin", "as open-loop gain", ">= 50 deg", 1),
    ("Phase margin, mismatch dies", "pm_mismatch", "ss, 1.62 V, -40/125 C, 50/500 pF, 0/100 uA, 30 dies", ">= 45 deg", 1),
    ("Gain margin", "gain_margin_all_loads", "as open-loop gain", ">= 10 dB", 1),
    ("Load-step settling to 2 mV", "load_step_settling", "0 to 10 uA, 500 pF, -40/27/125 C", "<= 20 us", 2),
    ("Load-step settling to 2 mV, 50 pF", "step_settling_50p", "0 to 10 uA, 50 pF, -40/27/125 C", "<= 20 us", 2),
    ("Ring decay, swing to the one before", "step_ringing", "after the load step, 50/500 pF, -40/27/125 C", "<= 0.6", 2),
    ("PSRR at 100 Hz", "psrr_100hz", "50/500 pF, 0/100 uA, -40/27/125 C", ">= 50 dB", 1),
    ("PSRR at 100 kHz (stretch)", "psrr_100khz", "as PSRR at 100 Hz", ">= 30 dB", 1),
    ("Quiescent power", "quiescent_power", "tt, 1.8 V, 27 C", "<= 270 uW", 1),
    ("Output noise, 10 Hz-100 kHz (stretch)", "output_noise", "50/500 pF, 0/100 uA", "<= 100 uVrms", 1),
    ("Start-up time to 5 mV, 10 us supply ramp", "startup (10 us ramp)", "500 pF, from the ramp's end", "<= 100 us", 1),
    ("Start-up time to 5 mV, 1 ms supply ramp", "startup (1 ms ramp)", "500 pF, from the ramp's end", "<= 100 us", 1),
    ("Recovery to 5 mV after a brown-out", "brownout", "500 pF, 0.8 V for 20 us, from the supply's return", "<= 100 us", 1),
    ("Start from the dead state", "startup_dead", "operating point from the dead state", "starts", None),
    ("Trim step error", "trim_steps_mismatch", "63 steps of 1.5 mV, tt, 30 dies", "+-15 %", 2),
    ("End-code drift", "end_code_drift", "codes 0 and 63 against 32, 27 to -40/125 C", "+-0.5 mV", 3),
    ("Headroom (Vds - Vdsat)", "headroom", "13 core devices, -40/27/125 C, 0/100 uA", ">= 50 mV", 1),
    ("Model against transistors", "model_agreement", "trimmed error, as trimmed error, 30 dies a corner", "-1 to +1 mV", 3),
    ("Divider mid-code ratio error", "divider_ratio", "27 C, nominal die", "+-500 ppm", 1),
]

TAP_ELECTRICAL = [
    ("Tap trimmed error", "tap_trimmed_error", "as trimmed output error, 30 dies a corner", "-3.75 to +3.75 mV", 2),
    ("Tap trimmed error, nominal die", "tap_trim_typical", "tt, same conditions", "-3.75 to +3.75 mV", 2),
    ("Tap untrimmed error", "tap_untrimmed_in_range", "tap code 32 after VOUT's trim, 27 C, 1.8 V, 30 dies a corner", "-15.5 to +15.5 mV", 2),
    ("Tap step error", "tap_steps_mismatch", "63 steps of 0.5 mV, tt, 30 dies", "+-15 %", 2),
    ("Tap end-code drift", "tap_end_code_drift", "tap codes 0 and 63 against 32, 27 to -40/125 C", "+-0.3 mV", 3),
    ("Tap settling to 1 mV, 10 us supply ramp", "tap_settling (10 us ramp)", "2 pF, from the ramp's end", "<= 100 us", 1),
    ("Tap settling to 1 mV, 1 ms supply ramp", "tap_settling (1 ms ramp)", "2 pF, from the ramp's end", "<= 100 us", 1),
    ("Tap settling to 1 mV after a brown-out", "tap_brownout", "2 pF, from the supply's return", "<= 100 us", 1),
    ("Tap noise, 10 Hz-100 kHz", "tap_noise", "2 pF, 50/500 pF and 0/100 uA at vout, estimate from .noise", "<= 100 uVrms", 1),
    ("Tap model against transistors", "tap_model_agreement", "tap trimmed error, as tap trimmed error", "-0.75 to +0.75 mV", 3),
]

PD_ELECTRICAL = [
    ("Supply current, en low", "pd_current", "tt, 27 C, averaged from 100 to 150 us with en low", "<= 100 nA", 2),
    ("Supply current, en low, corners", "pd_current_corners", "-40/27/125 C, every corner", "<= 1000 nA", 2),
    ("VOUT and vtap, en low", "pd_outputs", "100 us after en falls, 500 pF, no load", "<= 10 mV", 3),
    ("Wake to VOUT within 5 mV", "en_settle", "from en rising after a long power-down, 50/500 pF", "<= 100 us", 1),
    ("Wake to vtap within 1 mV", "tap_en_settle", "as wake to VOUT, vtap at 2 pF", "<= 100 us", 1),
    ("Wake after a low pulse, VOUT", "en_glitch", "from en rising after low pulses of 0.2, 1 and 10 us, 50/500 pF", "<= 100 us", 1),
    ("Wake after a low pulse, vtap", "tap_en_glitch", "as wake after a low pulse, vtap at 2 pF", "<= 100 us", 1),
    ("Peak VOUT at a wake", "wake_peak", "long power-down and low pulses of 0.2, 1 and 10 us, 50/500 pF", "<= 1.26 V", 3),
    ("Peak vtap at a wake", "tap_wake_peak", "as peak VOUT at a wake", "<= 0.945 V", 3),
    ("Peak VOUT at start-up", "startup_peak", "10 us and 1 ms supply ramps from 0 V, 50/500 pF", "<= 1.26 V", 3),
    ("Peak vtap at start-up", "tap_startup_peak", "as peak VOUT at start-up", "<= 0.945 V", 3),
    ("Peak VOUT after a brown-out", "brownout_peak", "0.8 V for 20 us, 50/500 pF", "<= 1.26 V", 3),
    ("Peak vtap after a brown-out", "tap_brownout_peak", "as peak VOUT after a brown-out", "<= 0.945 V", 3),
    ("Peak VOUT after a supply dip", "dip_peak", "to 0, 1.0 and 1.2 V for 1 and 5 us, 1 us edges, 50/500 pF", "<= 1.26 V", 3),
    ("Peak vtap after a supply dip", "tap_dip_peak", "as peak VOUT after a supply dip", "<= 0.945 V", 3),
    ("Recovery to 5 mV after a supply dip", "dip_settle", "as peak VOUT after a supply dip, from the supply's return", "<= 100 us", 1),
    ("Recovery of vtap to 1 mV after a supply dip", "tap_dip_settle", "as recovery after a supply dip, vtap at 2 pF", "<= 100 us", 1),
]


def need(rows, row):
    if row not in rows:
        raise DatasheetError(f"the sign-off values have no row {row}")
    return rows[row]


def rst_table(header, rows):
    widths = [max(len(str(c)) for c in col) for col in zip(header, *rows)]
    rule = "  ".join("=" * w for w in widths)
    line = lambda cells: "  ".join(str(c).ljust(w) for c, w in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule] + [line(r) for r in rows] + [rule])


def formatted(value, digits):
    if value is None:
        return "-"
    if digits is None:
        return "yes" if value >= 1 else "no"
    return f"{value:.{digits}f}"


def electrical_table(rows, entries=ELECTRICAL):
    out = []
    for name, row, conditions, limit, digits in entries:
        values = need(rows, row)
        (low_where, low, unit), (high_where, high, _) = extremes(values)
        typ = typical(values)
        out.append((name, conditions, formatted(low, digits), formatted(typ, digits),
                    formatted(high, digits), unit or "-", limit))
    return rst_table(("Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Limit"), out)


def where_table(rows, entries=ELECTRICAL + TAP_ELECTRICAL + PD_ELECTRICAL):
    out = []
    for name, row, *_ in entries:
        (low_where, low, unit), (high_where, high, _) = extremes(need(rows, row))
        out.append((row, f"{low_where}", f"{high_where}"))
    return rst_table(("Row", "Where the minimum is", "Where the maximum is"), out)


def tap_load_text(rout, run):
    where, kohm = rout
    return textwrap.fill(
        f"vtap is unbuffered. It is a node of the divider string, reached through the tap's "
        f"tree, so it is meant for gate loads of up to 2 pF and must carry no DC load. Its "
        f"source resistance at 10 Hz is at most {kohm:.1f} kOhm ({where}), the largest over "
        f"the corners and conditions of the noise bench in the {run}.", 84)


def tap_trim_text():
    """The tap's trim procedure, with the numbers of basref/trim.py."""
    low, high = TAP_WINDOW_V
    return "\n\n".join([
        textwrap.fill(
            f"The tap is trimmed after VOUT, with VOUT's code applied and the die still at 27 C "
            f"and 1.8 V with no load. The tester sets tap code 32 and reads vtap (V32). A tap "
            f"step is {TAP_STEP_V * 1e3:g} mV at VOUT = {TARGET_V:.3f} V and scales with the "
            f"die's own output, since vtap is a node of the string that VOUT drives. With VOUT "
            f"the reading that ended the main trim, the tap code is", 84),
        f"    tap code = 32 + round(({TAP_TARGET_V:.3f} V - V32) / ({TAP_STEP_V * 1e3:g} mV x VOUT / "
        f"{TARGET_V:.3f} V))",
        textwrap.fill(
            f"The tester sets that code and reads vtap again. A reading within "
            f"{TAP_DONE_V * 1e3:g} mV of {TAP_TARGET_V:.3f} V is accepted, and one more than "
            f"{TAP_VERIFY_V * 1e3:g} mV away rejects the die. Otherwise the code moves one step "
            f"against the error and is read once more. The die is rejected if that move is not "
            f"between half a step and one and a half steps, or if vtap is still more than "
            f"{TAP_FINAL_V * 1e3:g} mV away. A reading that is missing, not a number, or outside "
            f"{low:.1f} to {high:.1f} V rejects the die, and no code leaves 0 to 63. The procedure is "
            f"trim_tap in basref/trim.py.", 84),
    ])


# -----------------------------------------------------------------------------
# Model records
# -----------------------------------------------------------------------------
def sigma(values):
    return float(np.std(values, ddof=1))


def nominal_model_noise(report, corner):
    """The model's noise on the nominal die, from the sign-off run's model_fit."""
    figures = command_log(report / "spec" / "model_fit" / corner / "command.log")
    values = [v for n, v, _ in figures if n == "vn_uvrms"]
    if len(values) != 1:
        raise DatasheetError(f"model_fit at {corner}: {len(values)} noise figures, not one")
    return values[0]


def by_corner(values):
    """A row's values and its dies, by corner."""
    found, dies = {}, {}
    for where, value, _ in values:
        found.setdefault(where.split()[0], []).append(value)
        dies.setdefault(where.split()[0], set()).add(where)
    return found, dies


def model_table(model, untrimmed, trims, tap_trims, rows, nominal_noise):
    out = []
    noise = {w.split()[0]: v for w, v, _ in need(rows, "output_noise")
             if "cload=500p" in w and "iload=0 " in w + " " and "sample" not in w}
    agreement, dies = by_corner(need(rows, "model_agreement"))
    tap_agreement, tap_dies = by_corner(need(rows, "tap_model_agreement"))
    tap_codes, _ = by_corner(need(rows, "model_tap_code"))
    for corner in CORNERS:
        for index, temp in enumerate(("-40.0", "125.0")):
            predicted = [d["untrimmed"][index] for d in model[corner]]
            measured = untrimmed[corner][temp]
            out.append((corner, f"untrimmed sigma, {float(temp):.0f} C (mV)",
                        f"{sigma(predicted):.2f}", f"{sigma(measured):.2f}",
                        f"{len(predicted)} / {len(measured)} dies"))
        model_trimmed = [v for d in model[corner] for v in d["trimmed"].values()]
        transistor_trimmed = [v for d in trims[corner] for v in d.values()]
        out.append((corner, "trimmed error range (mV)",
                    f"{min(model_trimmed):+.2f} to {max(model_trimmed):+.2f}",
                    f"{min(transistor_trimmed):+.2f} to {max(transistor_trimmed):+.2f}",
                    f"{len(model[corner])} / {len(trims[corner])} dies"))
        if corner not in noise or corner not in nominal_noise:
            raise DatasheetError(f"the sign-off run has no nominal noise figure at {corner}")
        out.append((corner, "output noise, 500 pF, no load (uVrms)", f"{nominal_noise[corner]:.1f}",
                    f"{noise[corner]:.1f}", "nominal die"))
        vn = [d["vn"][0] for d in model[corner]]
        out.append((corner, "output noise, 500 pF, no load (uVrms)",
                    f"{min(vn):.1f} to {max(vn):.1f}", "", f"{len(vn)} dies"))
        worst = max(agreement.get(corner, [float("nan")]), key=abs)
        out.append((corner, "model minus transistors, trimmed (mV)", f"{worst:+.3f} worst", "",
                    f"{len(dies.get(corner, ()))} dies x 78 conditions"))

        # the tap
        model_tap = [v for d in model[corner] for v in d["tap_trimmed"].values()]
        transistor_tap = [v for d in tap_trims[corner] for v in d.values()]
        out.append((corner, "tap trimmed error range (mV)",
                    f"{min(model_tap):+.2f} to {max(model_tap):+.2f}",
                    f"{min(transistor_tap):+.2f} to {max(transistor_tap):+.2f}",
                    f"{len(model[corner])} / {len(tap_trims[corner])} dies"))
        if corner not in tap_agreement or corner not in tap_codes:
            raise DatasheetError(f"the sign-off run has no tap agreement at {corner}")
        worst = max(tap_agreement[corner], key=abs)
        out.append((corner, "model minus transistors, tap trimmed (mV)", f"{worst:+.3f} worst", "",
                    f"{len(tap_dies[corner])} dies x 78 conditions"))
        moved = sum(1 for v in tap_codes[corner] if v != 0)
        worst = max(tap_codes[corner], key=abs)
        out.append((corner, "model's tap code minus transistors'",
                    f"{worst:+.0f} worst" if worst else "0 on every die", "",
                    f"{moved} of {len(tap_codes[corner])} dies differ"))
    return rst_table(("Corner", "Figure", "Model", "Transistors", "Set"), out)


def plot_trimmed(model, trims, path, stamp, key="trimmed", limit=LIMIT_MV,
                 label="VOUT - 1.200 V (mV)", title="Trimmed error"):
    """An error against temperature at each corner: the model's dies and the transistors'."""
    fig, axes = plt.subplots(1, 3, figsize=(7.5, 3.2), sharey=True, dpi=100)
    for axis, corner in zip(axes, CORNERS):
        temps = sorted({c[1] for c in model[corner][0][key]})
        for die in model[corner]:
            axis.plot(temps, [die[key][(1.8, t, 0.0)] for t in temps], color="0.7", lw=0.5)
        low = [min(d[key][c] for d in model[corner] for c in d[key] if c[1] == t) for t in temps]
        high = [max(d[key][c] for d in model[corner] for c in d[key] if c[1] == t) for t in temps]
        axis.plot(temps, low, color="tab:blue", lw=1, label="model, all conditions")
        axis.plot(temps, high, color="tab:blue", lw=1)
        for die in trims[corner]:
            axis.plot(temps, [die[(1.8, t, 0.0)] for t in temps], "o", ms=1.5, color="tab:red")
        axis.plot([], [], "o", ms=2, color="tab:red", label="transistors, 1.8 V, no load")
        axis.axhline(limit, color="k", lw=0.8, ls="--")
        axis.axhline(-limit, color="k", lw=0.8, ls="--")
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("temperature (C)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(label, fontsize=8)
    axes[0].legend(fontsize=6, loc="lower left")
    fig.suptitle(f"{title}: model (grey, 1.8 V, no load, "
                 f"{len(model[CORNERS[0]])} dies) and transistors", fontsize=8)
    fig.text(0.01, 0.01, stamp, fontsize=6, color="0.4")
    save(fig, path)


def plot_untrimmed(model, untrimmed, path, stamp):
    fig, axes = plt.subplots(1, 3, figsize=(7.5, 3.0), sharey=True, dpi=100)
    bins = np.linspace(-15, 15, 31)
    for axis, corner in zip(axes, CORNERS):
        measured = untrimmed[corner]["-40.0"] + untrimmed[corner]["125.0"]
        predicted = [v for d in model[corner] for v in d["untrimmed"]]
        axis.hist(measured, bins=bins, color="tab:red", alpha=0.6, label="transistors")
        axis.hist(predicted, bins=bins, histtype="step", color="tab:blue", lw=1.2, label="model")
        axis.set_title(corner, fontsize=8)
        axis.set_xlabel("VOUT - 1.200 V at code 32 (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
    axes[0].set_ylabel("dies x 2 temperatures", fontsize=8)
    axes[0].legend(fontsize=6)
    fig.suptitle("Untrimmed error at -40 and 125 C, corner supply", fontsize=8)
    fig.text(0.01, 0.01, stamp, fontsize=6, color="0.4")
    save(fig, path)


def save(fig, path):
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(path, dpi=100)
    plt.close(fig)
    if path.stat().st_size > PNG_MAX:
        raise DatasheetError(f"{path} is {path.stat().st_size} bytes, over {PNG_MAX}")


# -----------------------------------------------------------------------------
# Curves, layout and open items
# -----------------------------------------------------------------------------
CURVE_KEYS = ("loop_gain", "psrr", "load_step", "noise", "wake", "supply_dip")


def load_curves(path):
    if not path.is_file():
        raise DatasheetError(f"missing {path}: make curves writes it")
    data = json.loads(path.read_text())
    for key in CURVE_KEYS:
        if not data.get(key):
            raise DatasheetError(f"{path} has no {key} records")
    return data


def curves_tables(data):
    loop = [(r["corner"], f"{r['cload_f'] * 1e12:.0f} pF, {r['iload_a'] * 1e6:.0f} uA",
             f"{r['a0_db']:.1f}", f"{r['pm_deg']:.1f}", f"{r['gm_db']:.1f}", f"{r['fc_hz'] / 1e3:.1f}")
            for r in data["loop_gain"]]
    by_corner, light = {}, []
    for key in ("psrr", "load_step", "noise"):
        for r in data[key]:
            if key == "load_step" and r["cload_f"] != 500e-12:
                light.append((r["corner"], f"{r['cload_f'] * 1e12:.0f} pF", f"{r['dip_mv']:.2f}",
                              f"{r['settle_us']:.2f}"))
                continue
            by_corner.setdefault(r["corner"], {}).update(r)
    other = [(c, f"{r['psrr_100hz_db']:.1f}", f"{r['psrr_100khz_db']:.1f}", f"{r['dip_mv']:.2f}",
              f"{r['settle_us']:.2f}", f"{r['density_1khz_nv']:.0f}", f"{r['vn_uvrms']:.1f}")
             for c, r in by_corner.items()]
    return (rst_table(("Corner", "Load", "A0 (dB)", "PM (deg)", "GM (dB)", "fc (kHz)"), loop)
            + "\n\nAt 500 pF and no load:\n\n"
            + rst_table(("Corner", "PSRR 100 Hz (dB)", "PSRR 100 kHz (dB)", "Step dip (mV)",
                         "Settling (us)", "Noise at 1 kHz (nV/rtHz)", "Noise (uVrms)"), other)
            + "\n\nThe load step at the lightest load:\n\n"
            + rst_table(("Corner", "Load", "Step dip (mV)", "Settling (us)"), light))


def pd_curves_table(data):
    """Each wake's and dip's peaks and times back, from the wake and supply-dip curves."""
    out = []
    for key in ("wake", "supply_dip"):
        for r in data[key]:
            try:
                out.append((r["corner"], f"{r['cload_f'] * 1e12:.0f} pF", r["event"],
                            f"{r['peak_v']:.3f}", f"{r['settle_us']:.1f}",
                            f"{r['tap_peak_v']:.3f}", f"{r['tap_settle_us']:.1f}"))
            except KeyError as e:
                raise DatasheetError(f"a {key} record of the curves lacks {e}") from None
    return rst_table(("Corner", "Load", "Event", "VOUT peak (V)", "To 5 mV (us)", "vtap peak (V)",
                      "To 1 mV (us)"), out)


def layout_table(reports, gds_folder):
    """One row per drawn leaf from its own sign-off run: size, area, DRC, LVS, verdict."""
    out, dates, total = [], set(), 0.0
    for leaf in kit.LEAVES:
        path = reports / leaf / "report.json"
        if not path.is_file():
            raise DatasheetError(f"missing {path}: run signoff run signoff/{leaf}.toml")
        report = json.loads(path.read_text())
        checks = report.get("checks", {})
        try:
            area = report["figures"][f"{leaf}.area_um2"]
            drc = checks["drc"]["items"][0]["text"]
            lvs = checks["lvs"]["items"][0]["text"]
        except (KeyError, IndexError) as e:
            raise DatasheetError(f"{path} lacks {e}") from None
        gds = gds_folder / f"{leaf}.gds"
        if not gds.is_file():
            raise DatasheetError(f"missing {gds}: make layout writes it")
        import klayout.db as db
        layout = db.Layout()
        layout.read(str(gds))
        box = layout.top_cell().dbbox()
        dates.add(datetime.date.fromtimestamp(path.stat().st_mtime).isoformat())
        total += area
        out.append((leaf, f"{box.width():.1f} x {box.height():.1f}", f"{area:,.0f}".replace(",", " "),
                    drc, lvs, f"SIGNOFF {report.get('verdict')}"))
    total = f"{total:,.0f}".replace(",", " ")
    intro = textwrap.fill(
        f"Each leaf is signed off alone by its own configuration (``signoff run "
        f"signoff/CELL.toml``, {', '.join(sorted(dates))}). Together the leaves hold {total} um2 "
        f"of the macro's budget of 100 000 um2. The top that joins them is not drawn yet.", 84)
    return intro + "\n\n" + rst_table(("Cell", "Size (um)", "Area (um2)", "DRC", "LVS", "Verdict"), out)


def pending_list(path):
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        return "None."
    items = []
    for line in lines:
        key, _, reason = line.partition(" ")
        items.append(f"- ``{key}``: {reason.strip()}")
    return "\n".join(items)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def fill(text, fills):
    for key, value in fills.items():
        if key not in text:
            raise DatasheetError(f"the template has no {key}")
        text = text.replace(key, value)
    leftover = re.findall(r"@[A-Z_]+@", text)
    if leftover:
        raise DatasheetError(f"unfilled template keys {leftover}")
    return text


def main():
    parser = argparse.ArgumentParser(description="write doc/datasheet.rst from runs")
    parser.add_argument("--report", default="build/signoff/basref", type=Path)
    parser.add_argument("--leaf-reports", default="build/signoff", type=Path,
                        help="folder of the leaves' own sign-off runs (CELL/report.json)")
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--out", default="build/datasheet", type=Path)
    parser.add_argument("--reuse", action="store_true",
                        help="read the set runs already in --out instead of running them")
    args = parser.parse_args()
    try:
        report = ROOT / args.report
        out = ROOT / args.out
        out.mkdir(parents=True, exist_ok=True)
        rows, run_date = signoff_values(report)
        curves = load_curves(ROOT / "build" / "curves" / "curves.json")
        layout = layout_table(ROOT / args.leaf_reports, ROOT / "build" / "gds")

        cases = startup_cases(report)
        check_cases(rows, cases)
        rows = rows | cases
        tap_rout = tap_source_resistance(report)

        model, untrimmed, trims, tap_trims = {}, {}, {}, {}
        for corner in CORNERS:
            kit.corner(corner)
            model[corner] = model_set(corner, args.samples, args.jobs, out, args.reuse)
            untrimmed[corner] = untrimmed_set(corner, args.samples, args.jobs, out, args.reuse)
            trims[corner] = transistor_trims(report, corner)
            tap_trims[corner] = transistor_trims(report, corner, "tap_error_mv")

        today = datetime.date.today().isoformat()
        stamp_model = (f"model: make datasheet, {today}, signoff sim model_fit, {args.samples} dies; "
                       f"transistors: signoff run of {run_date}, extracted blocks")
        plot_trimmed(model, trims, ROOT / "doc" / "trimmed-error.png", stamp_model)
        plot_trimmed(model, tap_trims, ROOT / "doc" / "tap-trimmed-error.png", stamp_model,
                     key="tap_trimmed", limit=TAP_LIMIT_MV, label="vtap - 0.900 V (mV)",
                     title="Tap trimmed error")
        plot_untrimmed(model, untrimmed, ROOT / "doc" / "untrimmed-error.png",
                       f"make datasheet, {today}: signoff sim untrimmed and model_fit, "
                       f"{args.samples} dies, extracted blocks")

        if not TEMPLATE.is_file():
            raise DatasheetError(f"missing template {TEMPLATE}")
        text = TEMPLATE.read_text()
        fills = {
            "@GENERATED@": (".. Generated by tools/datasheet.py (make datasheet) from "
                            "tools/datasheet.rst.in and runs: edit those, not this file."),
            "@RUN@": f"run of ``signoff run {CONFIG}`` ({run_date})",
            "@SAMPLES@": str(args.samples),
            "@TODAY@": today,
            "@ELECTRICAL@": electrical_table(rows),
            "@TAP_ELECTRICAL@": electrical_table(rows, TAP_ELECTRICAL),
            "@PD_ELECTRICAL@": electrical_table(rows, PD_ELECTRICAL),
            "@TAP_LOAD@": tap_load_text(tap_rout, f"run of ``signoff run {CONFIG}`` ({run_date})"),
            "@WHERE@": where_table(rows),
            "@TAP_TRIM@": tap_trim_text(),
            "@MODEL@": model_table(model, untrimmed, trims, tap_trims, rows,
                                   {c: nominal_model_noise(report, c) for c in CORNERS}),
            "@CURVES@": curves_tables(curves),
            "@PD_CURVES@": pd_curves_table(curves),
            "@LAYOUT@": layout,
            "@PENDING@": pending_list(ROOT / "signoff" / "pending"),
        }
        OUTPUT.write_text(fill(text, fills))
        print(f"wrote {OUTPUT.relative_to(ROOT)}")
    except (DatasheetError, kit.SetupError) as e:
        print(f"datasheet failed: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
