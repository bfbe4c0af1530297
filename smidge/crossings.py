import argparse
import itertools
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/smidge_bias.toml"
FOLDER = Path("build/crossings")
DOC = Path("doc/crossings.md")
PROCESSES = ("ss", "ff", "sf", "fs")
TEMPS = (0, 70)
SUPPLIES = (1.62, 1.98)
BENCHES = ("startup", "restart", "restart_leak", "dip", "code_step", "dac", "compliance", "line", "temp")
LONG_BENCHES = ("dac", "compliance")
FIGURES = (
    "startup.settle_us",
    "startup.settle_1pct_us",
    "startup.peak_ratio",
    "restart.settle_us",
    "restart_leak.settle_us",
    "dip.recovery_us",
    "code_step.settle_us",
    "dac.range_down_pct",
    "dac.range_up_pct",
    "dac.step_max_pct",
    "dac.step_min_pct",
    "compliance.change_pct",
    "line.ls_pct_per_v",
    "temp.tc_ppm",
)
PARALLEL = 3  # the machine's cores are shared
TIMEOUT = 3600  # s, one bench at one crossing
ROW_LINE = re.compile(r"^row ([\w.+-]+), ([^:]+): (.*)$")
LIMIT = re.compile(r"\((at (?:least|most) [^)]*)\)")


# CROSSINGS

@dataclass(frozen=True)
class Crossing:
    process: str
    temp: float
    vdd: float

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}C_{self.vdd:.2f}".replace(".", "v")


def crossings():
    return [Crossing(*point) for point in itertools.product(PROCESSES, TEMPS, SUPPLIES)]


def config_text(points):
    # The include brings the specification's own corners too. They are never run here.
    lines = [f'include = "{CONFIG}"']
    for point in points:
        lines += ["", "[[corner]]", f'name = "{point.name}"', f'process = "{point.process}"',
                  f"vdd = {point.vdd:g}", f"temp = {point.temp:g}"]
    return "\n".join(lines) + "\n"


# ROWS OF THE SPECIFICATION

@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    min: float = None
    max: float = None
    stretch: bool = False

    @property
    def limit(self):
        bound = f"at most {self.max:g}" if self.max is not None else f"at least {self.min:g}"
        return f"{bound} {self.unit}".strip() + " (stretch)" * self.stretch


def spec_rows(path):
    """Every [[spec]] row of a configuration and the files that it includes."""
    path = Path(path)
    config = tomllib.loads((ROOT / path).read_text())
    included = config.get("include", [])
    found = []
    for other in [included] if isinstance(included, str) else included:
        found += spec_rows(other)
    return found + config.get("spec", [])


def rows_of(figures, entries):
    """The one row without mismatch samples that holds each figure."""
    rows = {}
    for figure in figures:
        held = [entry for entry in entries if entry.get("figure") == figure and not entry.get("samples")]
        if len(held) != 1:
            raise ValueError(f"{len(held)} rows hold {figure}, one expected")
        entry = held[0]
        if ("min" in entry) == ("max" in entry):
            raise ValueError(f"row {entry['name']} needs exactly one of min and max")
        rows[figure] = Row(entry["name"], figure, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                           entry.get("stretch", False))
    return rows


# SIGNOFF OUTPUT

@dataclass
class Result:
    status: str  # met, missed or none
    value: float = None
    limit: str = ""
    reason: str = ""


def no_value(reason):
    return Result("none", reason=reason)


def parse_output(text, code):
    """Each row that signoff sim printed, as a Result by row name."""
    results = {}
    for line in text.splitlines():
        found = ROW_LINE.match(line.strip())
        if not found:
            continue
        name, status, rest = found.groups()
        word = status.split()[0]
        if word in ("met", "missed"):
            limit = LIMIT.search(rest)
            try:
                value = float(rest.split()[0])
            except (IndexError, ValueError):
                results[name] = no_value(f"unread row line: {line.strip()}")
                continue
            results[name] = Result(word, value, limit.group(1) if limit else "")
        elif status == "not measured":
            results[name] = no_value(rest)
        else:
            results[name] = no_value(f"unknown status {status!r}: {line.strip()}")

    # Exit 1 means a failed run or a missed binding row, and either shows in some row line.
    if code not in (0, 1) or code == 1 and results and all(result.status == "met" for result in results.values()):
        last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "no output")
        return {name: no_value(f"signoff sim exited with {code}: {last}") for name in results}
    return results


def result_of(results, row, text, code):
    if row.name in results:
        return results[row.name]
    last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "no output")
    return no_value(f"signoff sim printed no row {row.name} (exit {code}): {last}")


# TABLE

def number(value):
    return f"{value:.4g}"


def cell(result):
    if result.status == "met":
        return number(result.value)
    if result.status == "missed":
        bound = result.limit
        if bound.startswith("at most") and "least" not in bound:
            bound = "over " + bound.removeprefix("at most ")
        elif bound.startswith("at least") and "most" not in bound:
            bound = "under " + bound.removeprefix("at least ")
        else:
            bound = "outside " + (bound or "its limit")
        return f"{number(result.value)} ({bound})"
    return "no value (miss)"


def worst_of(row, found):
    """The crossing nearest the row's one limit among those with a value, or None."""
    measured = [(point, result) for point, result in found if result.value is not None]
    if not measured:
        return None
    return (max if row.max is not None else min)(measured, key=lambda pair: pair[1].value)


def render(points, rows, results):
    """doc/crossings.md from {(crossing name, figure): Result}."""
    figures = list(rows)
    lines = [
        "Generated by smidge/crossings.py (`make crossings`), on the schematic without mismatch."
        " Do not edit.",
        "",
        "# Crossings",
        "",
        f"The {join(BENCHES)} benches run with `signoff sim` at each crossing"
        f" of process {', '.join(PROCESSES[:-1])} and {PROCESSES[-1]} with {TEMPS[0]} and {TEMPS[1]} C"
        f" and {SUPPLIES[0]:g} and {SUPPLIES[1]:g} V, on the schematic and without mismatch."
        " Every cell is the figure that signoff printed, and a miss gives the limit of its row.",
        "The specification holds the dac rows at 0 and 70 C, the line row at 27 C and the tc row at 1.8 V,"
        " but here every bench runs at the crossing's own temperature and supply"
        " (the line bench still sweeps 1.62 to 1.98 V and the temp bench 0 to 70 C).",
        "",
        "| Crossing | " + " | ".join(f"{figure.replace('.', ' ')}, {rows[figure].limit}" for figure in figures) + " |",
        "|---" * (len(figures) + 1) + "|",
    ]
    for point in points:
        lines.append(f"| {point.name} | " + " | ".join(cell(results[point.name, figure]) for figure in figures) + " |")

    by_crossing = {}
    lacking = []
    for figure in figures:
        worst = worst_of(rows[figure], [(point.name, results[point.name, figure]) for point in points])
        if worst is None:
            lacking.append(figure.replace(".", " "))
            continue
        name, result = worst
        value = f"{number(result.value)} {rows[figure].unit}".strip()
        by_crossing.setdefault(name, []).append(f"{figure.replace('.', ' ')} ({value})")
    sentences = [f"{name} is the worst crossing for {join(parts)}." for name, parts in by_crossing.items()]
    if lacking:
        sentences.append(f"No crossing gave a value for {join(lacking)}.")
    lines += ["", " ".join(sentences)]

    misses = [(point.name, figure, results[point.name, figure].reason) for point in points for figure in figures
              if results[point.name, figure].status == "none"]
    if misses:
        lines += ["", "## Runs without a value", "", "| Crossing | Figure | Reason that signoff printed |", "|---|---|---|"]
        lines += [f"| {name} | {figure.replace('.', ' ')} | {reason.replace('|', '/')} |" for name, figure, reason in misses]
    return "\n".join(lines) + "\n"


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# RUNS

def run(config, point, bench):
    """One bench at one crossing in its own folder. Returns the printed text and exit code."""
    out = FOLDER / "runs" / point.name / bench
    command = ["signoff", "sim", str(config), bench, "--corner", point.name, "--samples", "0", "--schematic",
               "--at", f"temp={point.temp:g}", "--at", f"vdd={point.vdd:g}", "-j", "1", "--out", str(out)]
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                               start_new_session=True)
    try:
        text, _ = process.communicate(timeout=TIMEOUT)
        code = process.returncode
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGTERM)
        text, _ = process.communicate()
        text += f"\ntimed out after {TIMEOUT} s\n"
        code = -1
    (ROOT / out.parent / f"{bench}.log").write_text(text)
    return text, code


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smidge.crossings",
                                     description="Start-up, supply dip, DAC, compliance, line and temperature benches at the 16 crossings.")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="signoff runs at once")
    args = parser.parse_args(argv)

    points = crossings()
    rows = rows_of(FIGURES, spec_rows(CONFIG))
    shutil.rmtree(ROOT / FOLDER, ignore_errors=True)
    (ROOT / FOLDER).mkdir(parents=True)
    config = FOLDER / "crossings.toml"
    (ROOT / config).write_text(config_text(points))
    checked = subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)
    if checked.returncode != 0:
        print(f"crossings: {config} is not valid: {checked.stdout.strip()} {checked.stderr.strip()}", file=sys.stderr)
        return 1
    for point in points:
        (ROOT / FOLDER / "runs" / point.name).mkdir(parents=True)

    # LONGEST BENCHES FIRST
    jobs = sorted(itertools.product(points, BENCHES), key=lambda job: job[1] not in LONG_BENCHES)
    started = time.monotonic()
    with ThreadPoolExecutor(args.parallel) as pool:
        outputs = dict(zip(jobs, pool.map(lambda job: run(config, *job), jobs)))

    results = {}
    failed = 0
    for (point, bench), (text, code) in outputs.items():
        failed += code != 0
        printed = parse_output(text, code)
        for figure, row in rows.items():
            if figure.startswith(bench + "."):
                results[point.name, figure] = result_of(printed, row, text, code)
    (ROOT / DOC).write_text(render(points, rows, results))

    misses = sum(result.status != "met" for result in results.values())
    print(f"crossings: {len(jobs)} runs in {(time.monotonic() - started) / 60:.1f} min, {misses} of {len(results)}"
          f" figures missed or without a value, {failed} signoff runs exited non-zero; wrote {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
