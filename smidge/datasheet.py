import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path
from time import monotonic

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from smidge.measure import HALF_LSB, MID_CODE, code_changes, pd_phases, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/smidge_bias.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
BENCHES = ("temp", "line", "dac", "compliance", "startup", "dip", "pins", "code_step", "wake", "powerdown")
SIM_FOLDER = Path("build/datasheet/sim")
SIM_RECORD = Path("build/datasheet/sim.json")
RUN_FOLDER = Path("build/signoff/smidge_bias")
DOC = Path("doc")
SHEET = DOC / "datasheet.md"
YIELD_TABLE = DOC / "yield.csv"
YIELD_PICTURE = DOC / "yield.png"
# each drawn block, the script that draws it and its picture (make png)
LAYOUT_PICTURES = (
    ("smidge_core", "layout/core.py", "smidge_core.png"),
    ("smidge_startup", "layout/core.py", "smidge_startup.png"),
    ("smidge_dac", "layout/dac.py", "smidge_dac.png"),
    ("smidge_sink", "layout/sink.py", "smidge_sink.png"),
)
GDS_FOLDER = Path("build/gds")
# the macro: its script and picture, its LEF abstract and its own sign-off run
MACRO = ("smidge_bias", "layout/macro.py", "smidge_bias.png")
MACRO_LEF = Path("build/lef/smidge_bias.lef")
MACRO_CONFIG = "signoff/smidge_macro.toml"
MACRO_RUN = Path("build/signoff/smidge_macro")
CODE_STEPS = ((63, 0), (0, 63), (63, 32), (32, 31))  # the code_step bench's writes, in order
WAKE_CASES = {  # the wake bench's PD sequences, by pd_case
    1: "after a power-up with PD high",
    2: "after a 1 us pulse",
    3: "after a 5 us pulse",
    4: "after 500 us of power-down",
    5: "after a burst of five 2 us pulses",
    6: "from the power-down operating point",
}
JOBS = 3  # the machine's cores are shared
PIN_BITS = 6
TIMEOUT = 3600  # s
SPEC_LIMIT = 5  # %, error after trim
RAMP_END = 100e-6  # s, supply ramp of the startup bench
COLOURS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
MARKERS = {"tt": "o", "slow_cold": "s", "fast_hot": "^"}  # tt and slow_cold overlap in some sweeps
DPI = 100
SOURCE_TAG = re.compile(r"\s*\((extracted|schematic|model)\)\s*$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed)\b")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
YIELD_HEADER = ["corner", "error_low_pct", "error_high_pct", "parts"]
VERDICTS = ("PASS", "OPEN", "FAIL")


# CONFIGURATION

def load_config(path):
    """A signoff configuration with its included files: corners, rows, benches and drawn cells."""
    path = Path(path)
    try:
        config = tomllib.loads((ROOT / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    merged = {"corner": [], "spec": [], "bench": [], "cell": [], "cells": []}
    included = config.get("include", [])
    for other in [included] if isinstance(included, str) else included:
        for key, entries in load_config(other).items():
            merged[key] += entries
    for key in ("corner", "spec", "bench", "cell"):
        merged[key] += config.get(key, [])
    merged["cells"] += config.get("library", {}).get("cells", [])
    return merged


def corner_text(config, name, vdd=None, temp=None):
    """A corner with the supply and temperature that a run used, its own where not given.

    "swept" leaves the quantity out.
    """
    for corner in config["corner"]:
        if corner["name"] == name:
            vdd = corner["vdd"] if vdd is None else vdd
            temp = corner["temp"] if temp is None else temp
            held = ([] if vdd == "swept" else [f"{vdd:g} V"]) + ([] if temp == "swept" else [f"{temp:g} C"])
            return f"{name} ({', '.join([corner['process'], *held])})"
    raise ValueError(f"{CONFIG} has no corner {name}")


def source_of(about):
    """The row's description without its source tag, and the tag (extracted, schematic, model or None)."""
    found = SOURCE_TAG.search(about)
    if not found:
        return about.strip(), None
    return about[:found.start()].strip(), found.group(1)


def quantity(value, unit):
    text = f"{value:g}" if isinstance(value, (int, float)) else value
    return f"{text}{unit}" if unit.startswith("%") else f"{text} {unit}".strip()


def limit_text(row):
    unit = row.get("unit", "")
    statistic = f"{row['statistic']} " if row.get("statistic") else ""
    if "min" in row and "max" in row:
        return f"{statistic}{row['min']:g} to {quantity(row['max'], unit)}"
    if "max" in row:
        return f"{statistic}at most {quantity(row['max'], unit)}"
    if "min" in row:
        return f"{statistic}at least {quantity(row['min'], unit)}"
    raise ValueError(f"row {row.get('name')} has neither min nor max")


def number(value):
    return f"{value:.4g}"


# SIGNOFF OUTPUT

@dataclass
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path):
    """signoff's spec/values.csv: one figure of a row at one place of the run, a line each."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header {lines[0] if lines else 'missing'}, {','.join(VALUES_HEADER)} expected")
    values = []
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{line_number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}:{line_number}: value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{line_number}: value {text!r} is not finite")
        if not row or not where:
            raise ValueError(f"{path}:{line_number}: row or place is empty")
        values.append(Value(row, where, value, unit, netlist))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def read_report(path):
    """report.json of a whole signoff run, with its spec check."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not JSON ({error})") from None
    if not isinstance(report, dict):
        raise ValueError(f"{path}: not a report")
    verdict = report.get("verdict")
    if verdict == "PARTIAL" or report.get("not_run"):
        raise ValueError(f"{path}: a partial run (not run: {', '.join(report.get('not_run') or [])}), a whole run is needed")
    if verdict not in VERDICTS:
        raise ValueError(f"{path}: verdict {verdict!r}, one of {', '.join(VERDICTS)} expected")
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ValueError(f"{path}: no spec check with items")
    for item in spec["items"]:
        if not isinstance(item, dict) or not isinstance(item.get("name"), str) or not isinstance(item.get("status"), str):
            raise ValueError(f"{path}: spec item {item!r} has no name or status")
    if not isinstance(report.get("figures"), dict):
        raise ValueError(f"{path}: no figures")
    return report


def read_bench_figures(path):
    """NAME = VALUE lines that a command bench printed."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    figures = {}
    for line_number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        found = FIGURE_LINE.match(line)
        if not found:
            raise ValueError(f"{path}:{line_number}: not a figure line: {line.strip()!r}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise ValueError(f"{path}:{line_number}: {found.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{path}:{line_number}: {found.group(2)!r} is not finite")
        figures[found.group(1)] = value
    return figures


def pending_keys(path):
    path = ROOT / path
    if not path.is_file():
        return set()
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


# TRIM YIELD

def read_yield(path):
    """The yield sweep's histogram: per corner, bin edges in % and parts in each bin."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as file:
        lines = list(csv.reader(file))
    if not lines or lines[0] != YIELD_HEADER:
        raise ValueError(f"{path}: header {lines[0] if lines else 'missing'}, {','.join(YIELD_HEADER)} expected")
    bins = {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(YIELD_HEADER):
            raise ValueError(f"{path}:{line_number}: {len(fields)} fields, {len(YIELD_HEADER)} expected")
        corner = fields[0].strip()
        try:
            low, high = float(fields[1]), float(fields[2])
            parts = int(fields[3])
        except ValueError:
            raise ValueError(f"{path}:{line_number}: not a number in {','.join(fields)!r}") from None
        if not corner:
            raise ValueError(f"{path}:{line_number}: no corner")
        if not (math.isfinite(low) and math.isfinite(high)) or low >= high:
            raise ValueError(f"{path}:{line_number}: bin {low:g} to {high:g} is empty or reversed")
        if parts < 0:
            raise ValueError(f"{path}:{line_number}: {parts} parts")
        bins.setdefault(corner, []).append((low, high, parts))

    histograms = {}
    for corner, rows in bins.items():
        edges = [rows[0][0]]
        for low, high, _ in rows:
            if not math.isclose(low, edges[-1], abs_tol=1e-9):
                raise ValueError(f"{path}: {corner} bins are not contiguous at {edges[-1]:g} and {low:g} %")
            edges.append(high)
        parts = np.array([row[2] for row in rows])
        if parts.sum() == 0:
            raise ValueError(f"{path}: {corner} has no parts")
        histograms[corner] = (np.array(edges), parts)
    if not histograms:
        raise ValueError(f"{path}: no bins")
    return histograms


# START-UP

@dataclass
class Overshoot:
    ratio: float  # peak over final
    peak: float  # A
    peak_time: float  # s
    lowest: float  # A, below zero where the output reverses
    end_ratio: float  # last point over final


def overshoot(time, current, final):
    """Peak of a start-up waveform over its final value (the operating point)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape or len(time) < 2:
        raise ValueError("time and current differ in shape or hold under two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("a value is NaN or infinite")
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    if not math.isfinite(final) or final <= 0:
        raise ValueError(f"final current {final:g} A is not positive")
    peak = int(np.argmax(current))
    return Overshoot(current[peak] / final, current[peak], time[peak], current.min(), current[-1] / final)


# SIMULATION

def sim_command(benches, jobs=JOBS):
    return ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(CORNERS), "--samples", "0",
            "--out", str(SIM_FOLDER), "-j", str(jobs)]


def without_jobs(command):
    found = list(command)
    if "-j" in found:
        at = found.index("-j")
        del found[at:at + 2]
    return found


def simulate(benches, jobs=JOBS):
    """Runs the benches into the datasheet's own folder and records the command."""
    command = sim_command(benches, jobs)
    print(f"datasheet: {' '.join(command)}", flush=True)
    (ROOT / SIM_RECORD).unlink(missing_ok=True)
    (ROOT / SIM_RECORD).parent.mkdir(parents=True, exist_ok=True)

    # signoff's post scripts run python3 -m smidge.measure, which needs this environment's numpy
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    started = monotonic()
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment, timeout=TIMEOUT)
    seconds = monotonic() - started
    log = ROOT / SIM_FOLDER.parent / "sim.log"
    log.write_text(done.stdout + done.stderr)
    # A missed row makes signoff sim exit with 1 and is reported as missed in the datasheet. A run
    # that gave no value is never a figure.
    missed_only = (done.returncode == 1 and "Not a sign-off." in done.stdout
                   and not re.search(r"not measured|gave no value|exited with", done.stdout + done.stderr))
    if done.returncode != 0 and not missed_only:
        raise ValueError(f"signoff sim exited with {done.returncode}, see {log.relative_to(ROOT)}")
    (ROOT / SIM_RECORD).write_text(json.dumps({"command": command, "seconds": round(seconds, 1)}) + "\n")
    return seconds, command


def recorded_run(benches):
    """The last simulation and its command, which must be the one this script would run on some number of cores."""
    path = ROOT / SIM_RECORD
    if not path.is_file():
        raise ValueError(f"{SIM_RECORD}: no recorded simulation, run without --reuse-sim first")
    record = json.loads(path.read_text())
    command = record.get("command", [])
    if without_jobs(command) != without_jobs(sim_command(benches)):
        raise ValueError(f"{SIM_RECORD}: made by {' '.join(command)!r}, not this script's command")
    return record["seconds"], command


def runs(bench, corner):
    """Run folders of a bench at a corner, with the place that signoff appended to the name."""
    folder = ROOT / SIM_FOLDER / "spec" / bench
    found = sorted(path for path in folder.glob(f"{corner}*")
                   if path.is_dir() and (path.name == corner or path.name.startswith(corner + "_")))
    if not found:
        raise ValueError(f"{folder.relative_to(ROOT)}: no run at {corner}")
    return [(path.name[len(corner) + 1:].replace("_", " ", 1), path) for path in found]


def one_run(bench, corner):
    found = runs(bench, corner)
    if len(found) != 1:
        raise ValueError(f"{bench} has {len(found)} runs at {corner}, one expected")
    return found[0][1]


def run_figures(bench, corner, log):
    """NAME = VALUE figures that a bench printed at a corner of the datasheet's run."""
    return read_bench_figures(ROOT / one_run(bench, corner) / log)


def sim_values():
    """Figures of the datasheet's own run, by row and place."""
    values = {}
    for value in read_values(ROOT / SIM_FOLDER / "spec" / "values.csv"):
        values.setdefault(value.row, []).append(value)
    return values


def span(numbers, unit):
    low, high = number(min(numbers)), number(max(numbers))
    return quantity(low, unit) if low == high else f"{low} to {quantity(high, unit)}"


def value_range(values, row):
    if row not in values:
        raise ValueError(f"the datasheet's run has no figure of row {row}")
    return span([value.value for value in values[row]], values[row][0].unit)


# PLOTS

def footer(figure, command):
    figure.text(0.01, 0.005, "\n".join(textwrap.wrap(command, 130)), fontsize=6, color="0.35",
                va="bottom", ha="left", family="monospace")


def save(figure, name, dpi=DPI):
    path = ROOT / DOC / name
    figure.savefig(path, dpi=dpi)
    plt.close(figure)
    size = path.stat().st_size
    if size > 100_000:
        raise ValueError(f"{DOC / name} is {size // 1000} kB, over 100 kB")
    return name


def plot_sweeps(config, bench, file, xlabel, title, name, command, held=None, reference=None):
    """Both outputs of a sweep at each corner, in nA, or in % from their value at the reference point.

    held gives the supply or temperature of the sweep, where not the corner's own, for the labels.
    """
    figure, axes = plt.subplots(figsize=(7, 4.4))
    for corner in CORNERS:
        x, (i1, i2) = read_wrdata(ROOT / one_run(bench, corner) / file, 2)
        label = corner_text(config, corner, **(held or {}))
        if reference is None:
            y1, y2 = i1 * 1e9, i2 * 1e9
        else:
            at = np.interp(reference, x, i1)
            y1, y2 = (i1 / at - 1) * 100, (i2 / at - 1) * 100
            label += f", {number(at * 1e9)} nA"
        axes.plot(x, y1, color=COLOURS[corner], marker=MARKERS[corner], markevery=3, markersize=4,
                  markerfacecolor="none", label=label)
        axes.plot(x, y2, color=COLOURS[corner], linestyle="--")
    axes.set_xlabel(xlabel)
    if reference is None:
        axes.set_ylabel("Output current (nA)")
    else:
        axes.set_ylabel(f"Change from the value at {reference:g} V (%)")
    axes.set_title(title + " (IOUT1 solid, IOUT2 dashed)", fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="upper center", bbox_to_anchor=(0.5, -0.14), frameon=False)
    figure.subplots_adjust(bottom=0.27)
    footer(figure, command)
    return save(figure, name)


def plot_dac(config, name, command):
    figure, (transfer, steps) = plt.subplots(2, 1, figsize=(7, 6.4), sharex=True)
    for corner in CORNERS:
        for place, folder in runs("dac", corner):
            codes, (i1, i2) = read_wrdata(ROOT / folder / "dac.dat", 2, min_points=64)
            style = "-" if place.endswith(" 0") else ":"
            label = corner_text(config, corner, temp=float(place.removeprefix("temp ")))
            transfer.plot(codes, i1 * 1e9, color=COLOURS[corner], linestyle=style, label=label)
            for current in (i1, i2):
                steps.plot(codes[1:], np.diff(current) / current[MID_CODE] * 100, color=COLOURS[corner], linestyle=style,
                           marker=".", markersize=2, linewidth=0.8)
    transfer.set_ylabel("IOUT1 (nA)")
    transfer.set_title("Trim DAC transfer and step size", fontsize=10)
    transfer.grid(True, alpha=0.3)
    transfer.legend(fontsize=7, ncol=2)
    largest = row_entry(config, "trim_step")["max"]
    steps.axhline(largest, color="0.3", linewidth=0.8, linestyle="--")
    steps.text(0.5, largest - 0.01, f"largest step allowed (row trim_step), {largest:g}%", fontsize=7, va="top",
               color="0.3")
    steps.set_xlabel("Code (step from code - 1)")
    steps.set_ylabel("Step, % of mid code\n(IOUT1 and IOUT2)")
    steps.set_ylim(1.15, largest + 0.05)
    steps.grid(True, alpha=0.3)
    figure.subplots_adjust(bottom=0.13, hspace=0.08)
    footer(figure, command)
    return save(figure, name)


def plot_pins(config, name, command):
    figure, (supply, output) = plt.subplots(2, 1, figsize=(7, 6.4))
    for corner in CORNERS:
        folder = ROOT / one_run("pins", corner)
        _, (level, idd, _, _) = read_wrdata(folder / "pins_all.dat", 4, min_points=3)
        supply.plot(level, idd * 1e9, color=COLOURS[corner], label=corner_text(config, corner))
        _, (level, i1, _) = read_wrdata(folder / f"pins_{PIN_BITS - 1}.dat", 3, min_points=3)
        output.plot(level, i1 * 1e9, color=COLOURS[corner], label=corner_text(config, corner))
    supply.set_title("Supply current without the outputs, all six trim pins at one level", fontsize=10)
    supply.set_ylabel("Supply current (nA)")
    output.set_title("IOUT1 against TRIM5, the other pins at mid code", fontsize=10)
    output.set_ylabel("IOUT1 (nA)")
    for axes in (supply, output):
        axes.set_xlabel("Pin level (V)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7)
    figure.subplots_adjust(top=0.95, bottom=0.12, hspace=0.4)
    footer(figure, command)
    return save(figure, name)


def startup_data(corner):
    folder = ROOT / one_run("startup", corner)
    time, (i1, i2, _, _) = read_wrdata(folder / "startup.dat", 4)
    _, operating = read_wrdata(folder / "op.dat", 3, min_points=1)
    if len(operating[0]) != 1:
        raise ValueError(f"{folder / 'op.dat'}: {len(operating[0])} rows, one operating point expected")
    return time, (i1, i2), (float(operating[0][0]), float(operating[1][0]))


def plot_startup(config, name, command):
    figure, (whole, kick, errors) = plt.subplots(3, 1, figsize=(7, 8.4), height_ratios=(1, 1, 0.8))
    for corner in CORNERS:
        time, outputs, finals = startup_data(corner)
        shown = time > 0
        colour = COLOURS[corner]
        current = outputs[0][shown]
        positive = np.where(current > 0, current, np.nan)
        sourcing = current < 0
        for axes in (whole, kick):
            axes.plot(time[shown], positive, color=colour, linewidth=1,
                      label=corner_text(config, corner) if axes is whole else None)
            axes.plot(time[shown][sourcing], -current[sourcing], color=colour, linestyle="none", marker="x",
                      markersize=3)
            axes.axhline(finals[0], color=colour, linewidth=0.6, linestyle=":")
        late = time >= RAMP_END
        for output, final, style in zip(outputs, finals, ("-", "--")):
            errors.plot(time[late], (output[late] / final - 1) * 100, color=colour, linestyle=style, linewidth=0.9)

    whole.plot([], [], color="0.3", linestyle="none", marker="x", label="magnitude where IOUT1 reverses")
    whole.plot([], [], color="0.3", linestyle=":", label="operating point at full supply")
    whole.set_title("Start-up from a 100 us supply ramp: whole transient, the kick, and the approach", fontsize=10)
    whole.legend(fontsize=7, loc="upper left")
    kick.set_xlim(30e-6, 3.2e-3)
    for axes in (whole, kick):
        axes.axvline(RAMP_END, color="0.5", linewidth=0.6)
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_ylabel("IOUT1 (A)")
        axes.set_xlabel("Time (s)", fontsize=8)
        axes.grid(True, alpha=0.3)
    for band in (10, 1):
        for sign in (1, -1):
            errors.axhline(sign * band, color="0.4", linewidth=0.6, linestyle="--" if band == 10 else ":")
    errors.set_xscale("log")
    errors.set_xlim(300e-6, 3.2e-3)
    errors.set_ylim(-15, 15)
    errors.set_xlabel("Time from the start of the ramp (s); ramp end at 100 us marked")
    errors.set_ylabel("From operating point (%)\nIOUT1 solid, IOUT2 dashed", fontsize=8)
    errors.grid(True, which="both", alpha=0.3)
    figure.subplots_adjust(top=0.95, bottom=0.1, hspace=0.35)
    footer(figure, command)
    return save(figure, name, dpi=78)


def results_section(config, report, values):
    """The table of the whole sign-off run, row by row as the configuration lists them."""
    items = {item["name"]: item["status"] for item in report["checks"]["spec"]["items"]}
    # a stretch row gates nothing, so signoff reports it as a note and not as an item
    for note in report["checks"]["spec"].get("notes", []):
        found = STRETCH_NOTE.match(note)
        if found:
            items[found.group(1)] = {"met": "pass", "missed": "fail"}[found.group(2)]
    by_row = {}
    for value in values:
        by_row.setdefault(value.row, []).append(value)
    pending = pending_keys("signoff/pending")
    netlists = sorted({value.netlist for value in values})

    lines = [
        "| Row | Description | Limit | Worst | Where | Range over the run | Source | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in config["spec"]:
        name = row["name"]
        if name not in items:
            raise ValueError(f"report.json has no spec item for row {name}")
        about, _ = source_of(row.get("about", ""))
        source = "model" if row["figure"].startswith("model.") else "transistors"
        unit = row.get("unit", "")
        worst = report["figures"].get(f"spec.{name}")
        found = by_row.get(name, [])
        if worst is None:
            worst_text, where = "no figure", ""
        else:
            worst_text = quantity(number(worst), unit)
            near = [value for value in found if math.isclose(value.value, worst, rel_tol=1e-6, abs_tol=1e-12)]
            where = near[0].where if near else (f"{row.get('statistic', 'worst')} of {len(found)} values" if found else "")
        spread = span([value.value for value in found], unit) if found else ""
        status = {"pass": "met", "fail": "missed"}.get(items[name], items[name])
        if row.get("stretch"):
            status += ", stretch"
        if f"smidge_bias:spec:{name}" in pending:
            status += ", open item"
        lines.append(f"| {name} | {about} | {limit_text(row)} | {worst_text} | {where} | {spread} | "
                     f"{source} | {status} |")
    return lines, netlists


def drawn_cells(config):
    drawn = [cell["name"] for cell in config["cell"] if cell.get("layout")]
    return drawn, [cell for cell in config["cells"] if cell not in drawn]


def join(words):
    if not words:
        raise ValueError("nothing to list")
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def simulated_text(drawn, schematic):
    """How the run simulates the blocks: the drawn ones from their extracted layout."""
    if not schematic:
        return (f"with every block ({join(drawn)}) simulated from its extracted layout and the capacitance of the"
                " macro's wiring between the blocks (circuit/smidge_bias_wired.spice)")
    if not drawn:
        return "with every block simulated from its schematic with estimated wire loads"
    drawn_own = "its" if len(drawn) == 1 else "their"
    schematic_own = "its" if len(schematic) == 1 else "their"
    return (f"with {join(drawn)} simulated from {drawn_own} extracted layout and {join(schematic)} from"
            f" {schematic_own} schematic with estimated wire loads")


def source_text(drawn, schematic):
    """What the results table's transistor rows simulate, and what that means for a row stated as extracted."""
    if not schematic:
        return (f"Every row on transistors simulates all {len(drawn)} blocks ({join(drawn)}) from their extracted"
                " layout, with the capacitance of the macro's wiring between them (circuit/smidge_bias_wired.spice).")
    return (f"Every row on transistors runs {simulated_text(drawn, schematic)}, so a row that the specification"
            f" states as extracted is met with {join(schematic)} not yet drawn.")


def output_spread():
    """Largest difference between IOUT1 and IOUT2 over every sweep of the run, as a share of IOUT1."""
    spread = 0.0
    for bench, file in (("temp", "temp.dat"), ("line", "line.dat"), ("compliance", "compliance.dat"), ("dac", "dac.dat")):
        for corner in CORNERS:
            for _, folder in runs(bench, corner):
                _, (i1, i2) = read_wrdata(ROOT / folder / file, 2)
                spread = max(spread, float(np.max(np.abs(i2 - i1) / np.abs(i1))))
    return spread


def process_of(config, corner):
    for entry in config["corner"]:
        if entry["name"] == corner:
            return entry["process"]
    raise ValueError(f"{CONFIG} has no corner {corner}")


def render(config, sim, results, histograms, trip, pictures):
    command = "`" + sim["command_text"] + "`"
    drawn, schematic = drawn_cells(config)
    corners = join([corner_text(config, corner) for corner in CORNERS])
    values = sim["values"]
    supplies = {corner["name"]: corner["vdd"] for corner in config["corner"]}
    above_supply = [corner for corner in CORNERS if supplies[corner] < 1.98]
    spread = output_spread()
    lines = [
        "<!-- Generated by smidge/datasheet.py (make datasheet); edit the script instead. -->",
        "",
        "# smidge-bias datasheet",
        "",
        "smidge-bias is a trimmed nanoampere current reference hard macro for SKY130 (sky130A) with two cascoded sink"
        " outputs. Each output is trimmed to 100 nA by a 6-bit code at 27 C and 1.8 V, and the specification holds it"
        " within ±5% over 1.62 to 1.98 V and 0 to 70 C, with at most 1 uA of supply current besides the outputs. A"
        " resistor-less beta multiplier after Chouhan and Halonen (\"A 352 nW, 30 ppm/°C all MOS nano ampere current"
        " reference circuit\", section 2) sets about 55 nA in each core branch. A pMOS DAC of 48 fixed and 63"
        " switched units copies it, and a wide-swing cascode mirror sinks the DAC current 1 : 1 at both outputs. The"
        " trim code is static and comes from the host's register or fuses. The macro has no clock. A power-down"
        " input leaves only leakage, and the macro wakes up from it by itself.",
        "",
        "## Pins",
        "",
        "| Pin | Direction | Description |",
        "|---|---|---|",
        "| VDD, VSS | supply | 1.62 to 1.98 V |",
        "| TRIM5..TRIM0 | input, CMOS | trim code, binary, TRIM5 is the MSB. Code 32 is mid code. Must be at valid"
        f" levels before VDD reaches 1.62 V. After a code write the outputs are within half an LSB of their new"
        f" value within {slowest(sim, 'code_settle')} (row code_settle, see Trim-code write) |",
        "| PD | input, CMOS | high powers the macro down, low runs it. Its input inverter is sized as the trim"
        f" inputs'. After PD falls the outputs are within 10% of their value within {slowest(sim, 'wake')} (row wake, see"
        " Power-down and wake-up) |",
        "| IOUT1, IOUT2 | output, sink | 100 nA each after trim |",
        "",
    ]
    lines += pin_lines(config, sim, pictures, trip)
    lines += [
        "## Operating and absolute ranges",
        "",
        "The sign-off simulates the macro over the operating ranges below. No absolute maximum rating beyond them has"
        " been characterised, so the ratings of the kit's 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8) apply"
        " to every pin.",
        "",
        "| Quantity | Min | Max | Note |",
        "|---|---|---|---|",
        "| Supply VDD | 1.62 V | 1.98 V | |",
        "| Temperature | 0 C | 70 C | |",
        "| Output voltage, IOUT1 and IOUT2 | 0.4 V | 1.98 V | may exceed VDD |",
        "| Trim and PD input level | VSS | VDD | full CMOS levels |",
        "",
        "The Verilog-A model (model/smidge_bias.va) takes its output-voltage terms from the sink held at 0.1, 0.4 and"
        " 1.98 V. It is not accurate below 0.1 V of output voltage, and below VSS it has no output junction, so a"
        " chip simulation that takes an output there must use the transistors.",
        "",
        "## Results",
        "",
    ]
    if results is None:
        lines += [
            "The results table is not filled. This datasheet was generated with --no-results, without a whole"
            f" `signoff run {CONFIG}` in {RUN_FOLDER}, so no row of the specification is quoted here.",
            "",
        ]
    else:
        table, netlists, verdict = results
        lines += [
            f"Every figure is from the whole `signoff run {CONFIG}` in {RUN_FOLDER} (report.json and spec/values.csv),"
            f" whose verdict is SIGNOFF {verdict}. Worst is the figure held to the limit, and the range runs over"
            f" every corner, temperature and sample of the row. {source_text(drawn, schematic)} signoff's values"
            f" file lists the netlist as {join(netlists)}. The model row compares the Verilog-A model with the"
            " transistors.",
            "",
            *table,
            "",
        ]

    compliance_note = (f" At {join(above_supply)} the output is above VDD at the top of the sweep." if above_supply else "")
    lines += [
        "## Curves",
        "",
        f"Every curve below is from one run, {command}, at {corners}, {simulated_text(drawn, schematic)}, without"
        " mismatch, at mid code (untrimmed) unless the DAC is swept or the code is written. Each output sinks into a pMOS diode fed from its own 1.8 V source, except in the"
        " compliance sweep, which forces the output voltage. Solid lines are IOUT1 and dashed lines IOUT2. The two"
        f" outputs differ by at most {spread * 1e6:.2g} ppm in any sweep, so the dashed lines hide under the solid"
        " ones. The figures quoted with each plot are signoff's own from the same run.",
        "",
        "### Temperature",
        "",
        "The temperature sweep runs from 0 to 70 C at 1.8 V at each corner's process. The box temperature coefficient"
        f" (row tc) is {value_range(values, 'tc')}.",
        "",
        f"![Output current against temperature at each corner, 1.8 V, mid code ({sim['command_text']})]({pictures['temp']})",
        "",
        "### Supply",
        "",
        "The supply sweep runs from 1.62 to 1.98 V at 27 C at each corner's process, drawn as the change from the"
        f" output at 1.8 V. The line sensitivity (row line) is {value_range(values, 'line')}.",
        "",
        f"![Output current against supply at each corner, 27 C, mid code ({sim['command_text']})]({pictures['line']})",
        "",
        "### Output voltage",
        "",
        "Both outputs are forced together from 0.4 to 1.98 V at each corner's supply and temperature, drawn as the"
        f" change from the output at 1.0 V.{compliance_note} The change over the sweep (row compliance) is"
        f" {value_range(values, 'compliance')}.",
        "",
        f"![Output current against output voltage at each corner, mid code ({sim['command_text']})]({pictures['compliance']})",
        "",
        "### Trim DAC",
        "",
        "Every code from 0 to 63 is applied through 1 kOhm at 0 C (solid) and 70 C (dotted) at each corner's process"
        f" and supply. Code 0 lies {value_range(values, 'trim_range_down')} below mid code (row trim_range_down) and"
        f" code 63 {value_range(values, 'trim_range_up')} above it (row trim_range_up). The smallest step is"
        f" {value_range(values, 'trim_monotonic')} (row trim_monotonic) and the largest"
        f" {value_range(values, 'trim_step')} (row trim_step), both in percent of the mid-code output.",
        "",
        f"![DAC transfer and step size at each corner, 0 and 70 C ({sim['command_text']})]({pictures['dac']})",
        "",
    ]
    lines += startup_lines(config, sim, pictures)
    lines += code_lines(config, sim, pictures)
    lines += wake_lines(config, sim, pictures)
    lines += yield_lines(histograms, pictures)
    lines += layout_lines(schematic)
    return "\n".join(lines).rstrip() + "\n"


PIN_FIGURES = ("vil_v", "vih_v", "fall_pct", "idd_low_na", "idd_peak_na", "idd_peak_level_v", "idd_high_na")


def pin_rows(config, figures):
    """The pin table, a row a corner, from the pins bench's figures at each corner."""
    rows = []
    for corner in CORNERS:
        found = figures.get(corner, {})
        missing = [name for name in PIN_FIGURES if name not in found]
        if missing:
            raise ValueError(f"the pins bench printed no {', '.join(missing)} at {corner}")
        rows.append(f"| {corner_text(config, corner)} | {number(found['vil_v'])} V | {number(found['vih_v'])} V"
                    f" | {found['fall_pct']:.1f}% | {number(found['idd_low_na'])} nA | {number(found['idd_peak_na'])} nA at"
                    f" {number(found['idd_peak_level_v'])} V | {number(found['idd_high_na'])} nA |")
    return rows


def pin_lines(config, sim, pictures, trip):
    figures = {corner: run_figures("pins", corner, "post.log") for corner in CORNERS}
    rows = pin_rows(config, figures)
    peaks = [figures[corner]["idd_peak_na"] for corner in CORNERS]
    lines = [
        "Each trim input drives a long-channel inverter that trips at about a third of VDD. The pins bench sweeps"
        " each pin alone from VSS to VDD through 1 kOhm, with the others at mid code. A pin reads as 0 while both"
        " outputs stay within a tenth of an LSB (0.125% of the mid-code output) of their value with the pin at VSS,"
        " and as 1 while they stay that close to their value with the pin at VDD. VIL is the highest level up to"
        " which a pin reads 0 and VIH the lowest level from which it reads 1. The table gives the lowest VIL and"
        " the highest VIH of the six pins at each corner. Between VIL and VIH a bit's summing and dump switches"
        " conduct together, so the outputs can fall below both of their settled values (the largest fall is given"
        " in percent of the mid-code output).",
        "",
        "The same bench sweeps all six pins together and reads the supply current without the outputs. While the"
        " pins sit between the rails the input inverters conduct, and near the trip point the macro draws"
        f" {number(min(peaks) / 1000)} to {number(max(peaks) / 1000)} uA over the three corners, against at most"
        " 1 uA with the pins at VSS or VDD. The pins must therefore be driven to full CMOS levels, and a pin must"
        " never float.",
        "",
        "| Corner | VIL | VIH | Fall between VIL and VIH | Supply, pins at VSS | Peak supply, pins between the rails"
        " | Supply, pins at VDD |",
        "|---|---|---|---|---|---|---|",
        *rows,
        "",
        f"These figures and the plot come from {'`' + sim['command_text'] + '`'} (pins bench).",
        "",
        f"![Supply current and IOUT1 against the trim pin level at each corner ({sim['command_text']})]"
        f"({pictures['pins']})",
        "",
    ]
    if trip:
        lines += [
            "The model switches each bit at vtrip, which the model bench measures by sweeping TRIM5 on the DAC at"
            f" 27 C and 1.8 V at each corner's process: {number(min(trip.values()))} to"
            f" {number(max(trip.values()))} V in the same run.",
            "",
        ]
    return lines


def row_entry(config, name):
    for row in config["spec"]:
        if row["name"] == name:
            return row
    raise ValueError(f"{CONFIG} has no row {name}")


def startup_lines(config, sim, pictures):
    rows = []
    ratios = []
    ends = []
    late_settling = []
    tight = row_entry(config, "startup_settled")
    for corner in CORNERS:
        time, outputs, finals = startup_data(corner)
        found = [overshoot(time, output, final) for output, final in zip(outputs, finals)]
        worst = max(found, key=lambda item: item.ratio)
        ratios.append(worst.ratio)
        lowest = min(item.lowest for item in found)
        end = max(found, key=lambda item: abs(item.end_ratio - 1))
        ends.append(end.end_ratio - 1)
        settle = [value.value for value in sim["values"].get("startup", []) if value.where == corner]
        settle_1pct = [value.value for value in sim["values"].get("startup_settled", []) if value.where == corner]
        if len(settle) != 1 or len(settle_1pct) != 1:
            raise ValueError(f"the datasheet's run has no single startup and startup_settled figure at {corner}")
        if settle_1pct[0] > tight["max"]:
            late_settling.append(corner)
        reverse = f"{number(-lowest * 1e9)} nA" if lowest < 0 else "none"
        rows.append(f"| {corner_text(config, corner)} | {number(finals[0] * 1e9)} nA | {number(worst.peak * 1e9)} nA"
                    f" | {worst.ratio:.3f} | {number(worst.peak_time * 1e6)} us | {reverse}"
                    f" | {(end.end_ratio - 1) * 100:+.2f}% | {number(settle[0])} us | {number(settle_1pct[0])} us |")

    end_time = f"{time[-1] * 1e3:g} ms"
    side = "above" if min(ends) > 0 else "below" if max(ends) < 0 else "on either side of"
    ending = (f"At {end_time}, the end of the transient, the outputs are still {100 * min(map(abs, ends)):.2f} to"
              f" {100 * max(map(abs, ends)):.2f}% {side} their operating point.")
    if late_settling:
        where = "every corner" if len(late_settling) == len(CORNERS) else join(late_settling)
        ending += f" The 1% settling of the startup_settled row ({limit_text(tight)}, stretch) is missed at {where}."
    else:
        ending += f" The 1% settling of the startup_settled row ({limit_text(tight)}, stretch) is met at every corner."
    return [
        "### Start-up",
        "",
        "The supply ramps from 0 to the corner's VDD in 100 us with the code on the pins (TRIM5 follows VDD). The"
        " start-up pulls PG and PC low through long injection chains, a few mV per us on the 1,400 pMOS gates of PG,"
        " until the loop carries about a third of its operating current and the core's own pair conducts. The loop"
        " then settles with its own time constant of about 0.45 ms, and the sink's cascode bias keeps pace with its"
        " input diode, so the outputs approach their final value from below. The top plot shows the whole transient"
        " on log axes, and"
        " the middle one the same waveform from 30 us. Where an output briefly reverses (current out of the pin),"
        " its magnitude is drawn as crosses. The bottom plot shows both outputs against their operating point, with"
        " the ±10% band of the startup row (dashed) and the ±1% band of the startup_settled row (dotted).",
        "",
        f"{peak_text(ratios)} {ending}",
        "",
        "| Corner | Final, IOUT1 | Peak | Peak over final | Peak at | Largest reverse current"
        f" | At {end_time}, from final | 10% settling (startup) | 1% settling (startup_settled) |",
        "|---|---|---|---|---|---|---|---|---|",
        *rows,
        "",
        "The settling times are signoff's figures from the run. Peak, reverse current and the last point are read"
        " from startup.dat and op.dat of the same run by smidge/datasheet.py.",
        "",
        f"![Start-up transient on log axes at each corner ({sim['command_text']})]({pictures['startup']})",
        "",
        *dip_lines(config, sim),
    ]


def slowest(sim, row):
    """The slowest figure of a row in the datasheet's run, in us, as the wait it asks of a user."""
    found = [value.value for value in sim["values"].get(row, [])]
    if not found:
        raise ValueError(f"the datasheet's run has no {row} figure")
    return f"{number(max(found))} us"


def code_data(corner):
    """The code_step bench's transient at a corner, the first sample of each write and each code's operating point."""
    folder = ROOT / one_run("code_step", corner)
    time, (i1, i2, t5, t0) = read_wrdata(folder / "code_step.dat", 4)
    changes = code_changes(time, (t5, t0))
    if len(changes) != len(CODE_STEPS):
        raise ValueError(f"{folder / 'code_step.dat'}: {len(changes)} code writes, {len(CODE_STEPS)} expected")
    operating = {}
    for code in sorted({code for step in CODE_STEPS for code in step}):
        _, values = read_wrdata(folder / f"op{code:02d}.dat", 2, min_points=1)
        operating[code] = (float(values[0][0]), float(values[1][0]))
    return time, (i1, i2), changes, operating


def plot_code(config, name, command):
    """Both outputs after each code write, in % from the new operating point, on log time."""
    figure, panels = plt.subplots(2, 2, figsize=(7, 6.4), sharex=True)
    band = HALF_LSB * 100
    for corner in CORNERS:
        time, outputs, changes, operating = code_data(corner)
        ends = [*(index - 1 for index in changes[1:]), len(time) - 1]
        for axes, (_, after), start, end in zip(panels.flat, CODE_STEPS, changes, ends):
            since = time[start:end + 1] - time[start]
            shown = since > 0
            for output, op, style in zip(outputs, operating[after], ("-", "--")):
                axes.plot(since[shown], (output[start:end + 1][shown] / op - 1) * 100, color=COLOURS[corner],
                          linestyle=style, linewidth=0.9,
                          label=corner_text(config, corner) if style == "-" else None)
    for axes, (before, after) in zip(panels.flat, CODE_STEPS):
        axes.axhspan(-band, band, color="0.85", zorder=0)
        axes.set_xscale("log")
        axes.set_yscale("symlog", linthresh=0.1, linscale=0.5)
        axes.set_xlim(1e-8, 5e-4)
        axes.set_title(f"Code {before} to {after}", fontsize=9)
        axes.grid(True, which="both", alpha=0.3)
    for axes in panels[1]:
        axes.set_xlabel("Time since the write (s)")
    for axes in panels[:, 0]:
        axes.set_ylabel("From new operating point (%)", fontsize=8)
    panels[0, 0].legend(fontsize=7)
    figure.suptitle(f"Outputs after trim-code writes (IOUT1 solid, IOUT2 dashed; ±{band:g}% band shaded)",
                    fontsize=10)
    figure.subplots_adjust(top=0.9, bottom=0.14, hspace=0.3, wspace=0.28)
    footer(figure, command)
    return save(figure, name, dpi=90)


def code_lines(config, sim, pictures):
    row = row_entry(config, "code_settle")
    figures = {corner: run_figures("code_step", corner, "post.log") for corner in CORNERS}
    names = [f"settle_{before:02d}_{after:02d}_us" for before, after in CODE_STEPS]
    for corner in CORNERS:
        missing = [name for name in (*names, "settle_us", "glitch_pct") if name not in figures[corner]]
        if missing:
            raise ValueError(f"the code_step bench printed no {', '.join(missing)} at {corner}")
    rows = ["| | " + " | ".join(corner_text(config, corner) for corner in CORNERS) + " |",
            "|---|" + "---|" * len(CORNERS)]
    for (before, after), name in zip(CODE_STEPS, names):
        cells = " | ".join(f"{number(figures[corner][name])} us" for corner in CORNERS)
        rows.append(f"| Code {before} to {after} | {cells} |")
    cells = " | ".join(f"{number(figures[corner]['settle_us'])} us" for corner in CORNERS)
    rows.append(f"| Slowest, row code_settle | {cells} |")
    cells = " | ".join(f"{figures[corner]['glitch_pct']:.1f}%" for corner in CORNERS)
    rows.append(f"| Largest excursion beyond the old and new values | {cells} |")
    held = []  # each output's distance from its new operating point at the end of each hold
    for corner in CORNERS:
        time, outputs, changes, operating = code_data(corner)
        ends = [*(index - 1 for index in changes[1:]), len(time) - 1]
        held += [abs(output[end] / op - 1) for (_, after), end in zip(CODE_STEPS, ends)
                 for output, op in zip(outputs, operating[after])]
        hold = (time[changes[1]] - time[changes[0]]) * 1e6
    return [
        "### Trim-code write",
        "",
        "The code may be written while the macro runs, for example when production trim moves from mid code to"
        " the estimated code. Each bit steers its DAC units either to the summing node or to a dump node held near"
        " the summing node's voltage, so every unit stays saturated whatever the code and the load on the core's"
        " gate line hardly changes with it. The code_step bench writes codes 63, 0, 63, 32 and 31 in turn, each"
        " held 500 us, through 1 kOhm with 10 ns edges, at each corner's supply and temperature, and reads when"
        " both outputs are within half an LSB (0.625%) of the new operating point for good. The slowest write is"
        f" the code_settle row ({limit_text(row)}). Wait {slowest(sim, 'code_settle')} after a code write before the outputs"
        " are used at their trimmed value. Inside the band a residual remains that decays with the loop's 0.45 ms"
        f" tail: {max(held) * 100:.2f}% at most at the end of a {hold:.0f} us hold, read from code_step.dat.",
        "",
        *rows,
        "",
        f"These figures and the plot come from `{sim['command_text']}` (code_step bench). The excursion is how far"
        " an output moves beyond the span between its old and new operating points, in percent of the new one.",
        "",
        f"![Outputs after trim-code writes at each corner ({sim['command_text']})]({pictures['code']})",
        "",
    ]


def wake_runs(corner):
    """The wake bench's run folder of each PD sequence at a corner, by pd_case."""
    found = {}
    for place, folder in runs("wake", corner):
        case = re.fullmatch(r"pd case_(\d+)", place)
        if not case:
            raise ValueError(f"{folder}: not a pd_case run of the wake bench")
        found[int(case.group(1))] = folder
    if sorted(found) != sorted(WAKE_CASES):
        raise ValueError(f"the wake bench ran pd_case {sorted(found)} at {corner}, {sorted(WAKE_CASES)} expected")
    return found


def wake_data(folder):
    """A wake run's transient, the start of its last wake-up and the operating point with PD low."""
    path = folder / "wake.dat"
    first = path.read_text().split("\n", 1)[0].split() if path.is_file() else []
    time, vectors = read_wrdata(path, max(len(first) // 2, 5))
    i1, i2, pd = vectors[0], vectors[1], vectors[4]
    _, operating = read_wrdata(folder / "op.dat", 3, min_points=1)
    falls = [phase for phase in pd_phases(time, pd) if not phase.high and phase.start > 0]
    if not falls:
        raise ValueError(f"{path}: PD never falls")
    return time, (i1, i2), falls[-1], (float(operating[0][0]), float(operating[1][0]))


def plot_wake(config, name, command):
    """IOUT1 after the last fall of PD of each sequence, as a share of its operating point, on log time."""
    figure, panels = plt.subplots(2, 3, figsize=(8, 5.2), sharey=True, sharex=True)
    panels = panels.ravel()
    for corner in CORNERS:
        folders = wake_runs(corner)
        for axes, case in zip(panels, WAKE_CASES):
            time, outputs, phase, operating = wake_data(folders[case])
            since = time[phase.start:phase.end + 1] - time[phase.start]
            shown = since > 0
            current = outputs[0][phase.start:phase.end + 1][shown] / operating[0]
            axes.plot(since[shown], current, color=COLOURS[corner], linewidth=0.9, label=corner_text(config, corner))
    for index, (axes, case) in enumerate(zip(panels, WAKE_CASES)):
        axes.axhspan(0.9, 1.1, color="0.88", zorder=0)
        axes.set_xscale("log")
        axes.set_xlim(1e-6, 1.5e-3)
        axes.set_ylim(0, 1.3)
        axes.set_title(f"Wake-up {WAKE_CASES[case]}", fontsize=7)
        if index >= 3:
            axes.set_xlabel("Time since PD fell (s)", fontsize=8)
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("IOUT1 over its operating point", fontsize=8)
    panels[3].set_ylabel("IOUT1 over its operating point", fontsize=8)
    panels[0].legend(fontsize=6, loc="upper left")
    figure.subplots_adjust(top=0.93, bottom=0.16, hspace=0.3, wspace=0.08, left=0.08, right=0.98)
    footer(figure, command)
    return save(figure, name, dpi=90)


def wake_lines(config, sim, pictures):
    folders = {corner: wake_runs(corner) for corner in CORNERS}
    figures = {corner: {case: read_bench_figures(folder / "post.log") for case, folder in found.items()}
               for corner, found in folders.items()}
    for corner in CORNERS:
        for case, printed in figures[corner].items():
            missing = [name for name in ("wake_us", "peak_ratio", "wake_settled_us") if name not in printed]
            if missing:
                raise ValueError(f"the wake bench printed no {', '.join(missing)} at {corner}, pd_case {case}")
    values = sim["values"]
    rows = ["| | " + " | ".join(corner_text(config, corner) for corner in CORNERS) + " |",
            "|---|" + "---|" * len(CORNERS)]
    for case, text in WAKE_CASES.items():
        cells = " | ".join(f"{number(figures[corner][case]['wake_us'])} us, peak {number(figures[corner][case]['peak_ratio'])}"
                           for corner in CORNERS)
        rows.append(f"| Within 10%, {text} | {cells} |")
    for label, name, pick, unit in (
            ("Slowest within 10%, row wake", "wake_us", max, " us"),
            ("Largest peak over the operating point, row wake_peak", "peak_ratio", max, ""),
            ("Largest peak after PD rises, row pd_entry_peak", "entry_peak_ratio", max, ""),
            ("Outputs under 1% after PD rises, row pd_entry", "entry_us", max, " us")):
        cells = []
        for corner in CORNERS:
            found = [printed[name] for printed in figures[corner].values() if name in printed]
            if not found:
                raise ValueError(f"the wake bench printed no {name} at {corner}")
            cells.append(f"{number(pick(found))}{unit}")
        rows.append(f"| {label} | {' | '.join(cells)} |")
    cells = []
    for corner in CORNERS:
        settled = []
        for case, folder in folders[corner].items():
            time, _, phase, _ = wake_data(folder)
            window = (time[phase.end] - time[phase.start]) * 1e6
            # a wake-up still outside the band at the end of its window reads as the window's length
            found = figures[corner][case]["wake_settled_us"]
            settled.append((found, found >= window - 10, window))
        found, open_end, window = max(settled)
        cells.append(f"not within 1% in {number(window)} us" if open_end else f"{number(found)} us")
    rows.append(f"| Within 1%, slowest, row wake_settled (stretch) | {' | '.join(cells)} |")
    for label, row, unit in (("Supply current in power-down, row pd_supply", "pd_supply", "nA"),
                             ("Largest output current in power-down, row pd_output", "pd_output", "pA")):
        found = {value.where: value.value for value in values.get(row, [])}
        if set(found) != set(CORNERS):
            raise ValueError(f"the datasheet's run has no {row} figure at every corner")
        cells = " | ".join(f"{number(found[corner])} {unit}" for corner in CORNERS)
        rows.append(f"| {label} | {cells} |")
    return [
        "### Power-down and wake-up",
        "",
        "PD high pulls the core's gate line PG to VDD within about 0.3 us, so every pMOS mirror is off, and pulls"
        " the nMOS gate lines, the start-up's diode stack and replica, the DAC current and the sink's cascode bias"
        " to VSS. The output cascodes' sources go to VDD, so the outputs stop within a few microseconds and then"
        " sink only leakage. The start-up's injection is gated off in series. When PD rises, the pull-ups kick"
        " each output through its cascode: it sinks up to about 40 times its operating current for some tens of"
        " nanoseconds (row pd_entry_peak, open in signoff/pending), so a load that must not see this charge should"
        " be powered down first. When PD falls, EN's rise lifts the core's DA and G4 slightly through two small"
        " capacitors, the start-up sees a dead loop and injects as after a power-up, and the outputs rise within a"
        " few hundred microseconds and settle with the loop's 0.5 ms tail, so they are not within 1% of their value"
        " for more than 1.5 ms (row wake_settled, stretch). PD may be held high through the supply ramp, and a PD"
        " pulse of any length, down to 1 us, gives the same wake-up.",
        "",
        "The wake and wake_peak rows hold at the three corners of the sign-off but not at every crossing of the"
        " specification's ranges (`make crossings` on the schematic, doc/crossings.md, outside CI). Cold at 1.98 V"
        " the injection lets go late and the outputs peak at 1.18 to 1.36 times their value, and hot at 1.62 V it"
        " lets go early and the outputs are still 7 to 10% low 1.5 ms after PD falls. A chip that wakes the macro must allow"
        " for both until the release is redesigned.",
        "",
        "The wake bench runs each PD sequence on its own, through 1 kOhm with 10 ns edges at the corner's supply and"
        " temperature: PD held high through the 100 us supply ramp and released at 0.5 ms, and from the running"
        " state a 1 us pulse, a 5 us pulse, 500 us of power-down and a burst of five 2 us pulses 20 us apart, and"
        " PD released from the power-down operating point. Each sequence ends with a 1.5 ms wake-up, and the peaks"
        " are read in the burst's gaps too. The powerdown bench holds PD at VDD with the outputs at 0.4, 1 and 1.98 V.",
        "",
        *rows,
        "",
        f"These figures and the plot come from `{sim['command_text']}` (wake and powerdown benches).",
        "",
        f"![IOUT1 after PD falls at each corner ({sim['command_text']})]({pictures['wake']})",
        "",
    ]


def bounding_box(cell):
    """Width and height of a cell's top cell in the GDS that make layout writes."""
    path = ROOT / GDS_FOLDER / f"{cell}.gds"
    if not path.is_file():
        raise ValueError(f"{GDS_FOLDER / (cell + '.gds')} is missing: make layout draws it")
    found = [entry for entry in gdstk.read_gds(str(path)).top_level() if entry.name == cell]
    if len(found) != 1:
        raise ValueError(f"{path.relative_to(ROOT)} has no top cell {cell}")
    (left, bottom), (right, top) = found[0].bounding_box()
    return right - left, top - bottom


def read_lef_pins(path):
    """The macro's size and each pin's rectangles (layer, x0, y0, x1, y1) from a LEF abstract."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing: make layout writes it")
    text = path.read_text()
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", text, re.M)
    if not size:
        raise ValueError(f"{path}: no SIZE")
    pins = {}
    for block in re.finditer(r"^\s*PIN (\S+)\n(.*?)^\s*END \1\s*$", text, re.M | re.S):
        layer, rects = None, []
        for line in block.group(2).splitlines():
            words = line.replace(";", " ").split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                rects.append((layer, *(float(word) for word in words[1:5])))
        if not rects:
            raise ValueError(f"{path}: pin {block.group(1)} has no RECT")
        pins[block.group(1)] = rects
    if not pins:
        raise ValueError(f"{path}: no PIN")
    return (float(size[1]), float(size[2])), pins


def edge_sides(rect, size):
    """The macro's edges that a pin rectangle reaches."""
    _, x0, y0, x1, y1 = rect
    sides = [side for side, reached in (("top", y1 >= size[1] - 1e-3), ("bottom", y0 <= 1e-3),
                                        ("left", x0 <= 1e-3), ("right", x1 >= size[0] - 1e-3)) if reached]
    if not sides:
        raise ValueError(f"pin rectangle {rect} reaches no edge of the macro")
    return sides


def pin_place_rows(size, pins):
    rows = []
    for name, rects in pins.items():
        for rect in rects:
            layer, x0, y0, x1, y1 = rect
            rows.append(f"| {name} | {' and '.join(edge_sides(rect, size))} | {layer} |"
                        f" {x0:.2f} to {x1:.2f} | {y0:.2f} to {y1:.2f} |")
    return rows


def macro_run():
    """Verdict and start-up figure of the macro's own sign-off run."""
    report = read_report(ROOT / MACRO_RUN / "report.json")
    if report.get("name") != "smidge_macro":
        raise ValueError(f"{MACRO_RUN / 'report.json'} is the report of {report.get('name')!r}, not smidge_macro")
    startup = report.get("figures", {}).get("spec.startup")
    if not isinstance(startup, (int, float)):
        raise ValueError(f"{MACRO_RUN / 'report.json'} has no figure spec.startup")
    return report["verdict"], startup


def layout_lines(schematic):
    """The layout section: the macro's and each drawn block's size from the GDS, the macro's pins from its
    LEF, its own sign-off run, and the pictures."""
    cell, script, picture = MACRO
    width, height = bounding_box(cell)
    rows = [f"| {cell} (macro) | {script} | {width:.1f} um | {height:.1f} um | {width * height / 1e6:.4f} mm² |"]
    for block, block_script, _ in LAYOUT_PICTURES:
        block_width, block_height = bounding_box(block)
        rows.append(f"| {block} | {block_script} | {block_width:.1f} um | {block_height:.1f} um |"
                    f" {block_width * block_height / 1e6:.4f} mm² |")
    size, pins = read_lef_pins(ROOT / MACRO_LEF)
    verdict, startup = macro_run()
    undrawn = (f" {join(schematic)} {'is' if len(schematic) == 1 else 'are'} not drawn yet and"
               f" {'is' if len(schematic) == 1 else 'are'} simulated from {'its' if len(schematic) == 1 else 'their'}"
               " schematic." if schematic else "")
    return [
        "## Layout",
        "",
        "Each block is drawn by a short script of its own, with the matching it needs: the core's nMOS pair in a"
        " mirror-symmetric row with dummies at its ends and its pMOS branches in one array edged with dummies,"
        " the DAC's bits spread about the array's centre inside a ring of dummy units, and the sink's input and"
        " outputs interleaved in common centroid with dummies. The macro places the four blocks in one column,"
        " the core at the top, then the start-up, the sink and the DAC, and joins them on fixed tracks: a spine"
        " of vertical met2 tracks at the right edge, reached from each block's ports by short met3 stubs, with"
        " PG, PC and IDAC between two VSS tracks, and the trim inputs straight down from the DAC to the bottom"
        " edge, far from the spine. Nothing is drawn above met3, so met4 and met5 may cross the macro. The sizes"
        f" are the bounding boxes of the GDS that `make layout` writes to {GDS_FOLDER}, and the pictures are made"
        f" from it by `make png`.{undrawn}",
        "",
        "| Cell | Drawn by | Width | Height | Bounding box |",
        "|---|---|---|---|---|",
        *rows,
        "",
        f"The pins, from the LEF abstract that `make layout` writes to {MACRO_LEF} (CLASS BLOCK, size"
        f" {size[0]:.3f} by {size[1]:.3f} um, origin at the lower left corner, every other metal under an"
        " obstruction). VDD and VSS each reach the top and the bottom edge, so the supply can be strapped"
        " from either side; the outputs sit together on the right edge and the trim inputs together on the"
        " bottom edge.",
        "",
        "| Pin | Edge | Metal | x (um) | y (um) |",
        "|---|---|---|---|---|",
        *pin_place_rows(size, pins),
        "",
        f"The macro has its own `signoff run {MACRO_CONFIG}` (in {MACRO_RUN}; verdict SIGNOFF {verdict}):"
        " DRC in KLayout's and Magic's rules, LVS of the whole macro against the top level's schematic, the"
        f" LEF check, and the start-up at slow_cold on the whole extracted macro, {startup:.0f} us (at most"
        " 2000 us).",
        "",
        f"![Layout of the macro (make png)]({picture})",
        "",
        *(f"![Layout of {block} (make png)]({file})\n" for block, _, file in LAYOUT_PICTURES),
    ]


def peak_text(ratios):
    if max(ratios) <= 1:
        return ("The outputs never rise above their final value (the operating point at full supply, from the same"
                " deck) at any of the three corners, so their peak is the last point of the transient.")
    return (f"The peak over the final value (the operating point at full supply, from the same deck) is"
            f" {min(ratios):.2f} to {max(ratios):.2f} over the three corners.")


DIP_LEVELS = ("08", "09", "10")  # the dip bench's figure names, tenths of a volt


def dip_rows(config, figures, found):
    """The dip table: each dip's recovery and the row's figure, a column a corner."""
    lines = ["| | " + " | ".join(corner_text(config, corner) for corner in CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS)]
    for level in DIP_LEVELS:
        name = f"recovery_{level}_us"
        missing = [corner for corner in CORNERS if name not in figures.get(corner, {})]
        if missing:
            raise ValueError(f"the dip bench printed no {name} at {join(missing)}")
        cells = " | ".join(f"{number(figures[corner][name])} us" for corner in CORNERS)
        lines.append(f"| Recovery after the dip to {int(level) / 10:.1f} V | {cells} |")
    cells = " | ".join(f"{number(found[corner])} us" for corner in CORNERS)
    lines.append(f"| Slowest, row dip_recovery | {cells} |")
    missing = [corner for corner in CORNERS if "peak_ratio" not in figures.get(corner, {})]
    if missing:
        raise ValueError(f"the dip bench printed no peak_ratio at {join(missing)}")
    cells = " | ".join(f"{figures[corner]['peak_ratio']:.2f}" for corner in CORNERS)
    lines.append(f"| Largest output over its operating point after a supply return | {cells} |")
    return lines


def dip_lines(config, sim):
    row = row_entry(config, "dip_recovery")
    values = sim["values"].get("dip_recovery", [])
    found = {value.where: value.value for value in values}
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ValueError(f"the datasheet's run has no dip_recovery figure at {join(missing)}")
    figures = {corner: run_figures("dip", corner, "post.log") for corner in CORNERS}
    peaks = [figures[corner].get("peak_ratio", math.nan) for corner in CORNERS]
    return [
        "### Supply dips",
        "",
        "A battery that sags while a radio transmits can leave the loop running at a few percent of its current."
        " The start-up then injects again, because it compares the loop current with a replica of the core's pair"
        " and not only with zero. The dip bench holds the supply at 0.8 V, then at 0.9 V and then at 1.0 V for"
        " 3 ms each, with 10 us edges and 4 ms at the full supply after each, and reads when both outputs are back"
        " within 10% of their operating point for good, counted from the supply's return. The slowest of the three"
        f" is the dip_recovery row ({limit_text(row)}). A dip that leaves the loop just above the comparator's trip,"
        " about a third of its current, is the slowest, because the loop then regrows alone with its 0.45 ms tail."
        " Where the start-up has injected, the outputs rise above their operating point once the supply is back:"
        " a spike of a few microseconds some 20 to 70 us after the return (the last row, from the dip bench's"
        " peak_ratio), and after some dips a slower approach from above. A circuit fed from IOUT1 or IOUT2 must"
        f" therefore tolerate a short burst of {max(peaks):.2f} times its bias current after a dip in this run;"
        " the crossings and mismatch samples were not read for this peak.",
        "",
        *dip_rows(config, figures, found),
        "",
    ]


def yield_lines(histograms, pictures):
    lines = ["## Trim yield", ""]
    if histograms is None:
        return lines + [
            f"The yield sweep has not been run, so {YIELD_TABLE} does not exist and no histogram is drawn."
            " `make yield` runs it.",
            "",
        ]
    rows = []
    for corner, (edges, parts) in histograms.items():
        filled = np.flatnonzero(parts)
        low, high = edges[filled[0]], edges[filled[-1] + 1]
        inside = "yes" if low >= -SPEC_LIMIT and high <= SPEC_LIMIT else "no"
        rows.append(f"| {corner} | {parts.sum()} | {low:+.2f}% to {high:+.2f}% | {inside} |")
    return lines + [
        "The yield sweep trims model parts drawn over the mismatch population with the production procedure and"
        " checks each part over 0 to 70 C and 1.62 to 1.98 V. The histogram is read from"
        f" {YIELD_TABLE}, written by `make yield` (python -m smidge.yields), and the [trim yield notes](yield.md)"
        " record that run. Each part's error is its worst over both outputs and every condition, signed.",
        "",
        "| Corner | Parts | Bins holding parts | Every part within ±5% |",
        "|---|---|---|---|",
        *rows,
        "",
        f"![Histogram of the worst error after trim, model parts at each corner (make yield)]({pictures['yield']})",
        "",
    ]


# COMMAND LINE

def load_results(config, folder=RUN_FOLDER):
    """The results table of the whole sign-off run in folder, or ValueError when there is none."""
    folder = ROOT / folder
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise ValueError(f"{report_path} is missing: run `signoff run {CONFIG}` first (make datasheet does),"
                         " or pass --no-results to leave the results table out")
    report = read_report(report_path)
    if report.get("name") != "smidge_bias":
        raise ValueError(f"{report_path} is the report of {report.get('name')!r}, not smidge_bias")
    values = read_values(folder / "spec" / "values.csv")
    table, netlists = results_section(config, report, values)
    return table, netlists, report["verdict"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smidge.datasheet",
                                     description="doc/datasheet.md and its plots from signoff's benches.")
    parser.add_argument("--no-results", action="store_true",
                        help="leave the results table of the whole sign-off run out, and say so")
    parser.add_argument("--reuse-sim", action="store_true",
                        help=f"plot the last run in {SIM_FOLDER} again instead of simulating")
    parser.add_argument("--jobs", type=int, default=JOBS, help="simulations at once")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    started = monotonic()
    try:
        config = load_config(CONFIG)
        results = None if args.no_results else load_results(config)
        bench_names = {bench["name"] for bench in config["bench"]}
        missing = [bench for bench in BENCHES if bench not in bench_names]
        if missing:
            raise ValueError(f"{CONFIG} has no bench {', '.join(missing)}")
        benches = [*BENCHES, "model"] if "model" in bench_names else list(BENCHES)
        seconds, command = recorded_run(benches) if args.reuse_sim else simulate(benches, args.jobs)

        sim = {"command": command, "values": sim_values()}
        sim["command_text"] = " ".join(sim["command"])
        trip = None
        if "model" in benches:
            trip = {corner: read_bench_figures(ROOT / one_run("model", corner) / "command.log").get("vtrip_v")
                    for corner in CORNERS}
            lacking = [corner for corner, value in trip.items() if value is None]
            if lacking:
                raise ValueError(f"the model bench printed no vtrip_v at {', '.join(lacking)}")

        histograms = read_yield(ROOT / YIELD_TABLE) if (ROOT / YIELD_TABLE).exists() else None
        for _, _, file in (MACRO, *LAYOUT_PICTURES):
            if not (ROOT / DOC / file).is_file():
                raise ValueError(f"{DOC / file} is missing: make png draws it")

        command = sim["command_text"]
        pictures = {
            "temp": plot_sweeps(config, "temp", "temp.dat", "Temperature (C)", "Output against temperature, mid code",
                                "datasheet_temp.png", command, {"vdd": 1.8, "temp": "swept"}),
            "line": plot_sweeps(config, "line", "line.dat", "Supply VDD (V)", "Output against supply, mid code",
                                "datasheet_line.png", command, {"vdd": "swept", "temp": 27}, reference=1.8),
            "compliance": plot_sweeps(config, "compliance", "compliance.dat", "Output voltage (V)",
                                      "Output against output voltage, mid code", "datasheet_compliance.png", command,
                                      reference=1.0),
            "dac": plot_dac(config, "datasheet_dac.png", command),
            "startup": plot_startup(config, "datasheet_startup.png", command),
            "pins": plot_pins(config, "datasheet_pins.png", command),
            "code": plot_code(config, "datasheet_code.png", command),
            "wake": plot_wake(config, "datasheet_wake.png", command),
        }
        # make yield draws its own histogram beside the table that it writes
        if histograms is not None:
            if not (ROOT / YIELD_PICTURE).is_file():
                raise ValueError(f"{YIELD_PICTURE} is missing although {YIELD_TABLE} exists: make yield draws both")
            pictures["yield"] = YIELD_PICTURE.name
        (ROOT / SHEET).write_text(render(config, sim, results, histograms, trip, pictures))
    except (ValueError, subprocess.TimeoutExpired) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    print(f"datasheet: wrote {SHEET} and {len(pictures)} plots in {monotonic() - started:.0f} s"
          f" (signoff sim {seconds:.0f} s)" + ("; results table left out" if results is None else ""))
    return 0


if __name__ == "__main__":
    sys.exit(main())
