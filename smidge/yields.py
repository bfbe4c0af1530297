import argparse
import csv
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass
from multiprocessing import get_context
from pathlib import Path

import numpy as np

from smidge.datasheet import (drawn_cells, load_config, read_bench_figures, read_report, read_values,
                              simulated_text)
from smidge.model import OSDI, PARAMETERS, extract_parameters, load_osdi, model_card, model_current
from smidge.spice import Spice, SpiceError
from smidge.trim import (
    BITS, LAST_CODE, LEAF_CELLS, MID_CODE, ROOT, SUPPLIES, TARGET, TEMPERATURES, TRIM_TEMP, TRIM_VDD, Condition,
    SearchResult, estimate_code, header_lines, validate, worst_error,
)

CORNERS = {"tt": "tt", "slow_cold": "ss", "fast_hot": "ff"}  # signoff corner: process
SEEDS = 40  # 1 to 40
PARTS = 10000
DECK_PARTS = 1000
NUMPY_SEED = 1
JOBS = 3
LIMIT_PCT = 5.0
BIN_PCT = 0.25
OUTPUT_VOLTAGE = 1.0  # V, one source for every output
SELF_CHECK = 1e-6  # relative, ngspice against the Python equation

FOLDER = Path("build/yield")
DOC = Path("doc/yield.md")
TABLE = Path("doc/yield.csv")
FIGURE = Path("doc/yield.png")
CONFIG = "signoff/smidge_bias.toml"
SETS_FILE = "parameters.csv"
RUN_FOLDER = Path("build/signoff/smidge_bias")
MISMATCH_ROW = "accuracy_mismatch"
SAMPLE_PLACE = re.compile(r"^tt sample (\d+)$")
SEED_OPTION = re.compile(r"^\.option\b.*\bseed=(\d+)", re.MULTILINE | re.IGNORECASE)
TRIM_FIGURES = ("error_pct", "error_signed_pct", "trim_code", "mid_na")

# Each block's deck draws its own devices for one seed, so only the parameters inside a
# block are correlated.
BLOCKS = {
    "core": ("i0", "a1", "a2", "s"),
    "dac": ("gain", "wf", "w0", "w1", "w2", "w3", "w4", "w5", "vtrip", "vs"),
    "sink": ("r1", "r2", "g", "vk"),
    "supply": ("iq0", "q1"),
}
POSITIVE = ("i0", "gain", "wf", "vtrip", "vs", "r1", "r2", "vk")
NOT_NEGATIVE = ("w0", "w1", "w2", "w3", "w4", "w5", "iq0")

TRIM_POINT = Condition(TRIM_TEMP, TRIM_VDD)
CHECKS = [Condition(temp, vdd) for temp in TEMPERATURES for vdd in SUPPLIES]


def check_blocks():
    named = [name for block in BLOCKS.values() for name in block]
    if sorted(named) != sorted(PARAMETERS) or len(set(named)) != len(named):
        raise ValueError(f"the draw's blocks hold {', '.join(named)}, the model has {', '.join(PARAMETERS)}")


# LOCK-STEP SEARCH

def lockstep_search(measure, starts, target=TARGET):
    """smidge.trim.search for many parts at once, one call of measure per step.

    measure takes {part: code} and returns {part: current}. Returns {part: SearchResult}.
    """
    for part, start in starts.items():
        if not 0 <= start <= LAST_CODE:
            raise ValueError(f"start code {start} of part {part} is outside 0 to {LAST_CODE}")
    steps = {part: [] for part in starts}
    directions = {}
    pending = dict(starts)

    while pending:
        currents = measure(dict(pending))
        if set(currents) != set(pending):
            raise ValueError(f"{len(pending)} parts were measured, {len(currents)} currents came back")
        following = {}
        for part, code in pending.items():
            current = validate(currents[part], f"current of part {part} at code {code}")
            steps[part].append((code, current))
            if part not in directions:
                directions[part] = -1 if current > target else 1
            elif (current > target) != (directions[part] < 0):
                continue
            if current != target and 0 <= code + directions[part] <= LAST_CODE:
                following[part] = code + directions[part]
        pending = following

    results = {}
    for part, walk in steps.items():
        code, current = min(walk, key=lambda step: abs(step[1] - target))
        results[part] = SearchResult(code, current, code in (0, LAST_CODE), walk)
    return results


@dataclass
class PartTrim:
    mid_current: float
    estimate: int
    clamped: bool
    search: SearchResult
    error_pct: float
    error_signed_pct: float
    place: tuple  # (condition, output)


def trim_parts(outputs, parts):
    """The product's trim and check for every part, one call of outputs per step and condition.

    outputs(codes, condition) takes {part: code} and returns {part: (IOUT1, IOUT2)}.
    """
    def read(codes, condition):
        currents = outputs(codes, condition)
        if set(currents) != set(codes):
            raise ValueError(f"{len(codes)} parts were measured at {condition}, {len(currents)} came back")
        return currents

    mids = {}
    for part, currents in read({part: MID_CODE for part in parts}, TRIM_POINT).items():
        mids[part] = validate(sum(currents) / 2, f"mid-code current of part {part}")
    estimates = {part: estimate_code(mids[part]) for part in parts}

    def mean_output(codes):
        return {part: sum(currents) / 2 for part, currents in read(codes, TRIM_POINT).items()}

    found = lockstep_search(mean_output, {part: estimates[part][0] for part in parts})

    records = {part: [] for part in parts}
    for condition in CHECKS:
        for part, currents in read({part: found[part].code for part in parts}, condition).items():
            records[part] += [(condition, f"IOUT{number}", current) for number, current in enumerate(currents, 1)]

    trims = {}
    for part in parts:
        magnitude, signed, place = worst_error(records[part])
        estimate, clamped = estimates[part]
        trims[part] = PartTrim(mids[part], estimate, clamped, found[part], magnitude, signed, place)
    return trims


# MODEL PARTS IN NGSPICE

def parts_deck(cards, codes, condition):
    """One deck of model parts at their codes, the trim pins tied to the rails."""
    deck = ["smidge_bias model parts", f".option temp={condition.temp:g}",
            f"VDD VDD 0 {condition.vdd:g}", f"VOUT OUT 0 {OUTPUT_VOLTAGE:g}"]
    for part, code in codes.items():
        pins = " ".join("VDD" if code >> bit & 1 else "0" for bit in range(BITS))
        deck += [cards[part], f"N{part} VDD 0 {pins} A{part} B{part} P{part}",
                 f"VA{part} A{part} OUT 0", f"VB{part} B{part} OUT 0"]
    deck.append(".end")
    return deck


class PartsBench:
    """Model parts in the shared library, a new deck for every operating point.

    Nothing is altered, because an op after `alter` on a deck of this size has taken many
    times as long as on a freshly loaded one.
    """

    def __init__(self, parameter_sets, log, osdi=OSDI):
        self.log = log
        # Parameters are rounded as the model cards print them, so the self-check compares like with like.
        self.parameters = {part: {name: float(f"{value:.9g}") for name, value in zip(PARAMETERS, values)}
                           for part, values in parameter_sets.items()}
        self.cards = {part: model_card(f"P{part}", values) for part, values in self.parameters.items()}
        self.spice = Spice(log)
        load_osdi(self.spice, osdi)
        self.ops = 0

    def outputs(self, codes, condition):
        if not codes:
            return {}
        started = time.monotonic()
        self.spice.load(parts_deck(self.cards, codes, condition))
        self.spice.op()
        if self.spice.transient_op:
            raise SpiceError(f"no operating point for {len(codes)} model parts at {condition}")
        currents = {part: (-self.spice.value(f"va{part}#branch"), -self.spice.value(f"vb{part}#branch"))
                    for part in codes}
        self.ops += 1
        self.log.write(f"# op {self.ops}: {len(codes)} parts at {condition} in {time.monotonic() - started:.3f} s\n")

        # The first part of every deck is held to the Python form of the model equation,
        # which catches a lost temperature or a pin on the wrong rail.
        part = next(iter(codes))
        for number, current in enumerate(currents[part], 1):
            expected = model_current(self.parameters[part], condition.temp, condition.vdd, codes[part],
                                     OUTPUT_VOLTAGE, number)
            if not abs(current - expected) <= SELF_CHECK * abs(expected):
                raise SpiceError(f"part {part} IOUT{number} at code {codes[part]}, {condition}: ngspice gives"
                                 f" {current:.6e} A, the model equation {expected:.6e} A")
        return currents


def trim_chunk(corner, first, parts, folder):
    """Trim and check one deck's worth of parts in this process. Returns their results as columns."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    sets = {first + index: row for index, row in enumerate(np.asarray(parts, dtype=float).tolist())}
    with open(folder / "trim.log", "w") as log:
        log.write(f"# {corner}, parts {first} to {first + len(sets) - 1}\n")
        bench = PartsBench(sets, log)
        trims = trim_parts(bench.outputs, list(sets))
        log.write(f"# {bench.ops} operating points in {time.monotonic() - started:.1f} s\n")

    order = list(sets)
    columns = {
        "part": np.array(order),
        "mid_current": np.array([trims[part].mid_current for part in order]),
        "code": np.array([trims[part].search.code for part in order]),
        "at_limit": np.array([trims[part].search.at_limit for part in order]),
        "search_steps": np.array([len(trims[part].search.steps) for part in order]),
        "error_pct": np.array([trims[part].error_pct for part in order]),
        "error_signed_pct": np.array([trims[part].error_signed_pct for part in order]),
        "place": np.array([f"{trims[part].place[1]} at {trims[part].place[0]}" for part in order]),
    }
    return columns, bench.ops


# PARAMETER SETS

def extract_set(process, seed, folder):
    """Every model parameter of one mismatch draw, from the schematic blocks in this process."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(header_lines(process, seed, os.environ["PDK_ROOT"])) + "\n")
    includes = [header] + [ROOT / "circuit" / f"{cell}.spice" for cell in LEAF_CELLS]
    with open(folder / "model.log", "w") as log:
        parameters = extract_parameters(includes, log)
    return [float(parameters[name]) for name in PARAMETERS]


def write_sets(path, sets):
    """sets: {corner: {seed: [value in PARAMETERS order]}}"""
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "seed", *PARAMETERS])
        for corner, rows in sets.items():
            for seed, values in rows.items():
                writer.writerow([corner, seed, *(f"{value:.12g}" for value in values)])


def read_sets(path):
    """{corner: array of sets, one row a seed} from a parameters file, refusing anything garbled."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such parameter file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    expected = ["corner", "seed", *PARAMETERS]
    if not lines or lines[0] != expected:
        raise ValueError(f"{path}: the header is not {','.join(expected)}")

    sets, seeds = {}, {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(expected):
            raise ValueError(f"{path} line {number}: {len(line)} fields, {len(expected)} expected")
        corner, seed = line[0], line[1]
        if corner not in CORNERS:
            raise ValueError(f"{path} line {number}: unknown corner {corner!r}")
        if not seed.isdigit():
            raise ValueError(f"{path} line {number}: seed {seed!r} is not a whole number")
        if seed in seeds.setdefault(corner, set()):
            raise ValueError(f"{path} line {number}: seed {seed} appears twice at {corner}")
        seeds[corner].add(seed)
        values = []
        for name, text in zip(PARAMETERS, line[2:]):
            try:
                value = float(text)
            except ValueError:
                raise ValueError(f"{path} line {number}: {name} {text!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path} line {number}: {name} is {text}")
            values.append(value)
        sets.setdefault(corner, []).append(values)

    least = max(len(block) for block in BLOCKS.values()) + 1
    for corner, rows in sets.items():
        if len(rows) < least:
            raise ValueError(f"{path}: {len(rows)} sets at {corner}, a covariance needs at least {least}")
    if not sets:
        raise ValueError(f"{path}: no parameter sets")
    return {corner: np.array(rows) for corner, rows in sets.items()}


# DRAW

def draw_block(samples, count, rng):
    """count rows from a normal with the samples' mean and covariance.

    The draw runs on standardised values, because the parameters span 15 decades. A parameter
    that never moved (wf) stays at its value.
    """
    samples = np.asarray(samples, dtype=float)
    mean = samples.mean(axis=0)
    spread = samples.std(axis=0, ddof=1)
    drawn = np.tile(mean, (count, 1))
    moving = spread > 0
    if moving.any():
        standard = (samples[:, moving] - mean[moving]) / spread[moving]
        correlation = np.atleast_2d(np.cov(standard, rowvar=False))
        unit = rng.multivariate_normal(np.zeros(moving.sum()), correlation, size=count, method="eigh")
        drawn[:, moving] += unit * spread[moving]
    return drawn


def draw_parts(sets, count, rng):
    """count model parts from the measured sets (rows in PARAMETERS order), block by block."""
    check_blocks()
    sets = np.asarray(sets, dtype=float)
    if sets.ndim != 2 or sets.shape[1] != len(PARAMETERS):
        raise ValueError(f"parameter sets of shape {sets.shape}, {len(PARAMETERS)} columns expected")
    parts = np.empty((count, len(PARAMETERS)))
    for block in BLOCKS.values():
        columns = [PARAMETERS.index(name) for name in block]
        parts[:, columns] = draw_block(sets[:, columns], count, rng)

    for names, bad in ((POSITIVE, lambda values: values <= 0), (NOT_NEGATIVE, lambda values: values < 0)):
        for name in names:
            outside = int(bad(parts[:, PARAMETERS.index(name)]).sum())
            if outside:
                raise ValueError(f"{outside} of {count} drawn parts have {name} outside the model's range")
    return parts


# MODEL ERROR FROM SIGNOFF

SIGNOFF_FIGURES = re.compile(r"^model (\w+): (\w+=\S+(?:, \w+=\S+)*)$")
SIGNOFF_KNOWN = (re.compile(r"^row model, .+$"), re.compile(r"^Not a sign-off\. .+$"))


def parse_model_error(text, corners):
    """model.error_pct by corner from `signoff sim`'s output. Any line not understood fails."""
    errors = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or any(pattern.match(line) for pattern in SIGNOFF_KNOWN):
            continue
        found = SIGNOFF_FIGURES.match(line)
        if not found:
            raise ValueError(f"unparsed line from signoff sim: {line!r}")
        corner, pairs = found.groups()
        if corner not in corners:
            raise ValueError(f"signoff sim printed corner {corner}, which was not asked for")
        if corner in errors:
            raise ValueError(f"signoff sim printed corner {corner} twice")
        figures = dict(pair.split("=", 1) for pair in pairs.split(", "))
        if "error_pct" not in figures:
            raise ValueError(f"no error_pct at {corner}: {line!r}")
        try:
            value = float(figures["error_pct"])
        except ValueError:
            raise ValueError(f"error_pct {figures['error_pct']!r} at {corner} is not a number") from None
        if not 0 <= value < LIMIT_PCT:
            raise ValueError(f"error_pct {value} at {corner} is not between 0 and {LIMIT_PCT}")
        errors[corner] = value
    missing = [corner for corner in corners if corner not in errors]
    if missing:
        raise ValueError(f"signoff sim printed no model error at {', '.join(missing)}")
    return errors


def model_error(corners, jobs, folder):
    out = folder / "model"
    command = ["signoff", "sim", CONFIG, "model", "--corner", ",".join(corners), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / folder / "signoff.log").write_text(f"$ {shlex.join(command)}\n{completed.stdout}{completed.stderr}")
    if completed.returncode != 0:
        printed = [line.strip() for line in (completed.stdout + completed.stderr).splitlines() if line.strip()]
        last = printed[-1] if printed else "nothing printed"
        raise RuntimeError(f"{shlex.join(command)} exited with {completed.returncode} ({last}), log in {folder / 'signoff.log'}")
    return shlex.join(command), parse_model_error(completed.stdout, corners)


# TRANSISTORS FROM THE SIGN-OFF RUN

def transistor_check(folder=RUN_FOLDER):
    """The trim bench's samples of the accuracy_mismatch row in a whole sign-off run.

    Each sample's log gives its signed worst error, its code and its mid-code output, and its
    header the seed. The row's own figures in spec/values.csv must be those of the logs.
    """
    folder = Path(folder)
    report_path = folder / "report.json"
    if not report_path.is_file():
        raise ValueError(f"{report_path} is missing: run `signoff run {CONFIG}` first (make yield does)")
    report = read_report(report_path)
    if report.get("name") != "smidge_bias":
        raise ValueError(f"{report_path} is the report of {report.get('name')!r}, not smidge_bias")
    values = [value for value in read_values(folder / "spec" / "values.csv") if value.row == MISMATCH_ROW]
    if not values:
        raise ValueError(f"{folder / 'spec' / 'values.csv'} holds no {MISMATCH_ROW} figure")

    samples, seeds = {}, []
    for value in values:
        found = SAMPLE_PLACE.match(value.where)
        if not found:
            raise ValueError(f"{MISMATCH_ROW} has a figure at {value.where!r}, where a tt sample was expected")
        sample = int(found.group(1))
        run = folder / "spec" / "trim" / f"tt_sample_{sample}"
        log = run / "command.log"
        figures = read_bench_figures(log)
        header = run / "header.spice"
        seed = SEED_OPTION.search(header.read_text()) if header.is_file() else None
        if seed is None:
            raise ValueError(f"{header}: no mismatch seed")
        seeds.append(int(seed.group(1)))
        missing = [name for name in TRIM_FIGURES if name not in figures]
        if missing:
            raise ValueError(f"{log}: no {', '.join(missing)}")
        if not math.isclose(figures["error_pct"], value.value, rel_tol=1e-6, abs_tol=1e-9):
            raise ValueError(f"{log}: error_pct {figures['error_pct']:g} where the row has {value.value:g}")
        samples[sample] = figures

    worst = max(samples, key=lambda sample: samples[sample]["error_pct"])
    mids = np.array([samples[sample]["mid_na"] for sample in sorted(samples)])
    codes = [int(samples[sample]["trim_code"]) for sample in sorted(samples)]
    drawn, schematic = drawn_cells(load_config(CONFIG))
    return {
        "command": f"signoff run {CONFIG}",
        "folder": str(folder),
        "verdict": report["verdict"],
        "samples": len(samples),
        "seeds": (f"{min(seeds)} to {max(seeds)}" if sorted(seeds) == list(range(min(seeds), max(seeds) + 1))
                  else ", ".join(map(str, sorted(seeds)))),
        "worst": samples[worst]["error_signed_pct"],
        "worst_sample": worst,
        "untrimmed_spread": float(mids.std(ddof=1) / mids.mean() * 100),
        "lowest_code": min(codes),
        "highest_code": max(codes),
        "at_limit": sum(code in (0, LAST_CODE) for code in codes),
        "drawn": drawn,
        "schematic": schematic,
    }


def transistor_lines(check, figures, parts):
    """The model's figures at tt beside the transistors' from the sign-off run."""
    def share(count, total):
        return f"{count:,} of {total:,}"

    column = f"Transistors, {check['samples']} samples of `{check['command']}`"
    return [
        f"| Figure at tt | Model, {parts:,} parts | {column} |",
        "|---|---|---|",
        f"| Worst error after trim | {figures['worst']:+.2f}% | {check['worst']:+.2f}% (sample {check['worst_sample']}) |",
        f"| Untrimmed sigma/mean | {figures['untrimmed_spread']:.2f}% | {check['untrimmed_spread']:.2f}% |",
        f"| Codes used | {figures['lowest_code']} to {figures['highest_code']}"
        f" | {check['lowest_code']} to {check['highest_code']} |",
        f"| At a range limit | {share(figures['at_limit'], figures['parts'])}"
        f" | {share(check['at_limit'], check['samples'])} |",
    ]


# SUMMARY

def worst_part(signed):
    """Index of the part farthest from the target, given signed errors."""
    signed = np.asarray(signed, dtype=float)
    if signed.size == 0 or not np.all(np.isfinite(signed)):
        raise ValueError("no errors, or an error that is not a number")
    return int(np.argmax(np.abs(signed)))


def summary(results, model_error_pct):
    magnitude = results["error_pct"]
    signed = results["error_signed_pct"]
    tight = LIMIT_PCT - model_error_pct
    mid = results["mid_current"]
    places = Counter(results["place"]).most_common(1)[0]
    return {
        "parts": len(magnitude),
        "within": int((magnitude <= LIMIT_PCT).sum()),
        "tight_limit": tight,
        "within_tight": int((magnitude <= tight).sum()),
        "median": float(np.median(magnitude)),
        "p99": float(np.percentile(magnitude, 99)),
        "worst": float(signed[worst_part(signed)]),
        "lowest_code": int(results["code"].min()),
        "highest_code": int(results["code"].max()),
        "at_limit": int(results["at_limit"].sum()),
        "untrimmed_spread": float(mid.std(ddof=1) / mid.mean() * 100),
        "steps": (int(results["search_steps"].min()), int(results["search_steps"].max())),
        "place": places,
    }


def histogram(signed_by_corner, width=BIN_PCT):
    """Common bin edges in % and the counts of each corner's signed worst errors."""
    values = np.concatenate([np.asarray(signed, dtype=float) for signed in signed_by_corner.values()])
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no errors, or an error that is not a number")
    low = math.floor(values.min() / width) * width
    high = math.ceil(values.max() / width) * width
    if high <= low:
        high = low + width
    edges = np.round(np.arange(low, high + width / 2, width), 6)
    counts = {corner: np.histogram(signed, bins=edges)[0] for corner, signed in signed_by_corner.items()}
    return edges, counts


def write_table(path, edges, counts):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "error_low_pct", "error_high_pct", "parts"])
        for corner, row in counts.items():
            for low, high, parts in zip(edges[:-1], edges[1:], row):
                writer.writerow([corner, f"{low:.2f}", f"{high:.2f}", int(parts)])


def plot(path, edges, counts, command, parts):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), dpi=100)
    # wider lines underneath, so that coinciding corners stay visible
    for width, (corner, row) in zip((2.6, 1.7, 1.0), counts.items()):
        axes.stairs(row, edges, label=corner, linewidth=width)
    for limit in (-LIMIT_PCT, LIMIT_PCT):
        axes.axvline(limit, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlim(-LIMIT_PCT - 0.5, LIMIT_PCT + 0.5)
    axes.set_yscale("log")
    axes.set_ylim(0.5, parts)
    axes.text(LIMIT_PCT, parts / 2, "+5% ", fontsize=8, va="top", ha="right")
    axes.text(-LIMIT_PCT, parts / 2, " -5%", fontsize=8, va="top", ha="left")
    axes.set_xlabel("signed worst error after trim, 0 to 70 C, 1.62 to 1.98 V (%)")
    axes.set_ylabel(f"model parts in {BIN_PCT}% bins")
    axes.set_title(f"Trim yield, {parts:,} model parts a corner\n{command}", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def render(run, summaries, model_errors, correlations, transistors):
    def share(count, total):
        return f"{count:,} of {total:,} ({count / total * 100:.2f}%)"

    lines = [
        "<!-- Generated by smidge/yields.py (make yield). Do not edit. -->",
        "",
        "# Trim yield",
        "",
        "We estimate the trim yield on the Verilog-A model, which evaluates a thousand parts in one operating point"
        " where the transistors evaluate one. Model parts are drawn from parameter sets that the model's"
        " own block simulations measure on the schematic cells with the kit's mismatch switched on. Every part is"
        " trimmed with the production procedure and then checked over temperature and supply.",
        "",
        "## Method",
        "",
        f"- The block simulations run for mismatch seeds {run['seeds']} at the tt, ss and ff processes, which are"
        " the processes of the corners tt, slow_cold and fast_hot. Every part is checked over the whole range of"
        " temperature and supply at its process.",
        "- The parameters form four blocks (core, DAC, sink and supply current). Each block is drawn from a normal"
        " distribution with the mean and covariance of its measured sets, and the blocks are drawn independently,"
        " because their decks draw unrelated devices for one seed. The strong correlations inside the core are kept.",
        "- Each part is trimmed as smidge.trim does it: the mean of both outputs at code 32, 27 C and 1.8 V gives the"
        " ideal-law estimate, clamped to 0..63, and the search steps one code at a time towards 100 nA until the"
        " error changes sign or the range ends, and keeps the best code.",
        f"- The search runs in lock-step. All parts of a deck (up to {DECK_PARTS:,}) take their own next code in"
        " the same step, and every step loads a new deck with the trim pins tied to the rails, so one operating"
        " point serves every part of the deck.",
        f"- At the kept code both outputs are read at {', '.join(f'{temp:g}' for temp in TEMPERATURES)} C and at"
        f" {', '.join(f'{vdd:g}' for vdd in SUPPLIES)} V, with the outputs held at {OUTPUT_VOLTAGE:.1f} V. A part's"
        " error is the worst of those 18 currents, in percent of 100 nA.",
        "- The model differs from the transistors by up to model.error_pct at each corner, so the yield is also"
        " counted against ±5% less that error. model.error_pct comes from the model bench of the signoff"
        " configuration, which simulates the extracted core.",
        "",
        "## Run",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Command | `{run['command']}`, which is what `make yield JOBS={run['jobs']}` runs |",
        f"| Parameter sets | {run['sets']} block extractions, seeds {run['seeds']} at each corner |",
        f"| Model parts | {run['parts']:,} a corner, numpy seed {run['numpy_seed']} |",
        f"| Jobs | {run['jobs']} processes, one ngspice thread each |",
        f"| Model error | `{run['signoff']}` |",
        f"| Wall time | {run['total'] / 60:.1f} min in all: model error {run['signoff_time']:.0f} s,"
        f" block extractions {run['extract_time']:.0f} s, trim and check {run['trim_time']:.0f} s |",
        f"| Operating points | {run['ops']} decks of model parts |",
        "",
        "## Yield",
        "",
        "| Corner | Process | model.error_pct | Within ±5% | Limit less model error | Within that limit |",
        "|---|---|---|---|---|---|",
    ]
    for corner, figures in summaries.items():
        lines.append(
            f"| {corner} | {CORNERS[corner]} | {model_errors[corner]:.4f}% | {share(figures['within'], figures['parts'])}"
            f" | ±{figures['tight_limit']:.2f}% | {share(figures['within_tight'], figures['parts'])} |"
        )
    lines += [
        "",
        "## Error and codes",
        "",
        "| Corner | Median | 99th percentile | Worst | Codes used | At a range limit | Untrimmed sigma/mean"
        " | Most frequent worst condition |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, figures in summaries.items():
        place, count = figures["place"]
        lines.append(
            f"| {corner} | {figures['median']:.2f}% | {figures['p99']:.2f}% | {figures['worst']:+.2f}%"
            f" | {figures['lowest_code']} to {figures['highest_code']} | {share(figures['at_limit'], figures['parts'])}"
            f" | {figures['untrimmed_spread']:.2f}% | {place} ({count:,} parts) |"
        )
    fewest = min(figures["steps"][0] for figures in summaries.values())
    most = max(figures["steps"][1] for figures in summaries.values())
    lines += [
        "",
        "Median, percentile and worst are taken over the parts' worst errors, and the worst keeps its sign. The"
        " untrimmed spread is that of the mean output at code 32, 27 C and 1.8 V. Each part's search measured"
        + (f" exactly {fewest} codes." if fewest == most else f" {fewest} to {most} codes."),
        "",
        "doc/yield.csv holds the histogram of the signed worst error in 0.25% bins, which the figure plots.",
        "",
        "## Transistors",
        "",
        f"The transistor column is the accuracy_mismatch row of the whole sign-off run in {transistors['folder']}"
        f" (`{transistors['command']}`, SIGNOFF {transistors['verdict']}). Its trim bench runs the same procedure on"
        f" the macro for mismatch seeds {transistors['seeds']} at tt,"
        f" {simulated_text(transistors['drawn'], transistors['schematic'])}, and checks the same 18 currents."
        " The untrimmed spread is that of the mean output at code 32, 27 C and 1.8 V, read from each sample's log.",
        "",
        *transistor_lines(transistors, summaries["tt"], run["parts"]),
        "",
        f"![Signed worst error after trim, {run['parts']:,} model parts a corner, from `{run['command']}`](yield.png)",
        "",
        "## Draw",
        "",
        "The draw keeps the core's correlation and adds none between blocks. With this many parts the sampling noise"
        f" of one correlation is about {1 / math.sqrt(run['parts']):.2f}.",
        "",
        "| Corner | i0 against a1, measured sets | i0 against a1, drawn parts | Largest between blocks, drawn parts |",
        "|---|---|---|---|",
    ]
    for corner, (measured, drawn, between) in correlations.items():
        lines.append(f"| {corner} | {measured:+.3f} | {drawn:+.3f} | {between:.3f} |")
    lines += [
        "",
        "## Limits of the estimate",
        "",
        "- These are model figures. The model parts were not simulated on transistors, the transistor check covers"
        f" {transistors['samples']} samples at tt only, and the model's agreement with the transistors is known only"
        " at the three corners without mismatch (model.error_pct above).",
        f"- The tails come from normal distributions fitted to {run['seed_count']} sets a corner, so they rest on"
        " the assumption of normality beyond what those sets can show.",
        "- The sf and fs processes, output voltages other than 1.0 V and temperatures between 0, 27 and 70 C were"
        " not run.",
        "",
    ]
    return "\n".join(lines)


def render_failure(run, failures):
    lines = [
        "<!-- Generated by smidge/yields.py (make yield). Do not edit. -->",
        "",
        "# Trim yield",
        "",
        f"The last run (`{run['command']}`, {run['jobs']} jobs, {run['total'] / 60:.1f} min) failed, so it gives"
        " no yield. What failed:",
        "",
    ]
    lines += [f"- {failure}" for failure in failures]
    return "\n".join(lines) + "\n"


def correlation_figures(sets, parts):
    i0, a1 = PARAMETERS.index("i0"), PARAMETERS.index("a1")
    measured = float(np.corrcoef(sets[:, i0], sets[:, a1])[0, 1])
    drawn = float(np.corrcoef(parts[:, i0], parts[:, a1])[0, 1])
    moving = parts.std(axis=0) > 0
    matrix = np.corrcoef(parts[:, moving], rowvar=False)
    block_of = np.array([next(name for name, block in BLOCKS.items() if parameter in block)
                         for parameter in np.array(PARAMETERS)[moving]])
    between = np.abs(matrix[block_of[:, None] != block_of[None, :]]).max()
    return measured, drawn, float(between)


# COMMAND LINE

def pool(jobs):
    # One task a process, so every extraction and every deck series gets a fresh ngspice.
    return ProcessPoolExecutor(max_workers=jobs, mp_context=get_context("spawn"), max_tasks_per_child=1)


def extract_all(seeds, jobs, folder):
    sets = {corner: {} for corner in CORNERS}
    failures = []
    with pool(jobs) as executor:
        futures = {executor.submit(extract_set, process, seed, str(ROOT / folder / corner / f"seed{seed}")): (corner, seed)
                   for corner, process in CORNERS.items() for seed in seeds}
        for future in as_completed(futures):
            corner, seed = futures[future]
            try:
                sets[corner][seed] = future.result()
            except Exception as error:
                failures.append(f"block extraction at {corner}, seed {seed}: {type(error).__name__}: {error}")
    return {corner: dict(sorted(rows.items())) for corner, rows in sets.items()}, sorted(failures)


def trim_all(parts_by_corner, jobs, folder):
    results = {corner: [] for corner in parts_by_corner}
    failures = []
    with pool(jobs) as executor:
        futures = {}
        for corner, parts in parts_by_corner.items():
            for first in range(0, len(parts), DECK_PARTS):
                chunk = parts[first:first + DECK_PARTS]
                path = str(ROOT / folder / corner / f"parts{first}")
                futures[executor.submit(trim_chunk, corner, first, chunk, path)] = (corner, first)
        for future in as_completed(futures):
            corner, first = futures[future]
            try:
                results[corner].append(future.result())
            except Exception as error:
                failures.append(f"trim of {corner} parts from {first}: {type(error).__name__}: {error}")

    merged, ops = {}, 0
    for corner, chunks in results.items():
        chunks.sort(key=lambda chunk: chunk[0]["part"][0])
        merged[corner] = {key: np.concatenate([columns[key] for columns, _ in chunks]) for key in chunks[0][0]}
        ops += sum(count for _, count in chunks)
    return merged, ops, sorted(failures)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m smidge.yields",
                                     description="Trim yield of the model over the mismatch population.")
    parser.add_argument("--jobs", type=int, default=JOBS, help="processes at once, one ngspice thread each")
    parser.add_argument("--parts", type=int, default=PARTS, help="model parts a corner")
    parser.add_argument("--seeds", type=int, default=SEEDS, help="mismatch seeds a corner, from 1")
    args = parser.parse_args(argv)
    if args.jobs < 1 or args.parts < 1 or args.seeds < 1:
        parser.error("--jobs, --parts and --seeds must be at least 1")
    if not os.environ.get("PDK_ROOT"):
        print("yields: PDK_ROOT is not set", file=sys.stderr)
        return 1
    if not OSDI.is_file():
        print(f"yields: {OSDI} is missing, build it with make {OSDI.relative_to(ROOT)}", file=sys.stderr)
        return 1

    os.chdir(ROOT)
    started = time.monotonic()
    seeds = range(1, args.seeds + 1)
    run = {"command": shlex.join(["python", "-m", "smidge.yields", *(argv if argv is not None else sys.argv[1:])]),
           "jobs": args.jobs, "seeds": f"{seeds[0]} to {seeds[-1]}", "seed_count": len(seeds), "sets": len(seeds) * len(CORNERS),
           "parts": args.parts, "numpy_seed": NUMPY_SEED}
    for corner in CORNERS:
        shutil.rmtree(FOLDER / corner, ignore_errors=True)
    FOLDER.mkdir(parents=True, exist_ok=True)

    def fail(failures):
        run["total"] = time.monotonic() - started
        DOC.write_text(render_failure(run, failures))
        TABLE.unlink(missing_ok=True)
        FIGURE.unlink(missing_ok=True)
        for failure in failures:
            print(f"yields: {failure}", file=sys.stderr)
        print(f"yields: the sweep failed, see {DOC} and {FOLDER}", file=sys.stderr)
        return 1

    # TRANSISTORS
    try:
        transistors = transistor_check()
    except ValueError as error:
        return fail([f"transistor check: {error}"])

    # MODEL ERROR
    print(f"yields: model error at {', '.join(CORNERS)}", flush=True)
    try:
        run["signoff"], model_errors = model_error(list(CORNERS), args.jobs, FOLDER)
    except (OSError, RuntimeError, ValueError) as error:
        return fail([f"model error: {error}"])
    run["signoff_time"] = time.monotonic() - started

    # PARAMETER SETS
    print(f"yields: {run['sets']} block extractions on {args.jobs} jobs", flush=True)
    stage = time.monotonic()
    sets, failures = extract_all(seeds, args.jobs, FOLDER)
    if failures:
        return fail(failures)
    write_sets(FOLDER / SETS_FILE, sets)
    run["extract_time"] = time.monotonic() - stage

    # DRAW
    rng = np.random.default_rng(NUMPY_SEED)
    parts, correlations = {}, {}
    try:
        measured = read_sets(FOLDER / SETS_FILE)
        for corner in CORNERS:
            parts[corner] = draw_parts(measured[corner], args.parts, rng)
            correlations[corner] = correlation_figures(measured[corner], parts[corner])
    except ValueError as error:
        return fail([f"draw: {error}"])

    # TRIM AND CHECK
    print(f"yields: trim and check of {args.parts:,} parts at each corner", flush=True)
    stage = time.monotonic()
    results, run["ops"], failures = trim_all(parts, args.jobs, FOLDER)
    if failures:
        return fail(failures)
    run["trim_time"] = time.monotonic() - stage
    run["total"] = time.monotonic() - started

    # REPORT
    summaries = {corner: summary(results[corner], model_errors[corner]) for corner in CORNERS}
    edges, counts = histogram({corner: results[corner]["error_signed_pct"] for corner in CORNERS})
    write_table(TABLE, edges, counts)
    plot(FIGURE, edges, counts, run["command"], args.parts)
    DOC.write_text(render(run, summaries, model_errors, correlations, transistors))
    for corner, figures in summaries.items():
        print(f"yields: {corner}: {figures['within']} of {figures['parts']} within ±{LIMIT_PCT:g}%,"
              f" {figures['within_tight']} within ±{figures['tight_limit']:.2f}%, worst {figures['worst']:+.2f}%")
    print(f"yields: {run['total'] / 60:.1f} min, wrote {DOC}, {TABLE} and {FIGURE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
