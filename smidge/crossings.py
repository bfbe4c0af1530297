import argparse
import itertools
import os
import re
import shutil
import signal
import statistics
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
BENCHES = ("startup", "restart", "restart_leak", "dip", "code_step", "dac", "compliance", "line", "temp", "wake",
           "powerdown")
LONG_BENCHES = ("wake", "dac", "compliance")  # wake runs its six PD sequences one after another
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
    "wake.wake_us",
    "wake.peak_ratio",
    "wake.entry_us",
    "wake.entry_peak_ratio",
    "powerdown.idd_na",
    "powerdown.iout_pa",
)
SAMPLED_CORNERS = ("slow_cold", "fast_hot")
DIP_SAMPLES = 40
SAMPLED_ROW = "dip_recovery_samples"
DIP_LEVELS = ("08", "09", "10")  # the dip bench's figure names, tenths of a volt
PARALLEL = 3  # the machine's cores are shared
TIMEOUT = 3600  # s, one bench at one crossing
ROW_LINE = re.compile(r"^row ([\w.+-]+), ([^:]+): (.*)$")
SAMPLE_PLACE = re.compile(r"^(\w+) sample (\d+)$")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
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


def samples_config_text(row):
    """A configuration that holds the dip bench's figure over mismatch samples at the sampled corners."""
    corners = ", ".join(f'"{corner}"' for corner in SAMPLED_CORNERS)
    return "\n".join([
        f'include = "{CONFIG}"',
        "",
        "[[spec]]",
        f'name = "{SAMPLED_ROW}"',
        f'figure = "{row.figure}"',
        f"max = {row.max:g}",
        f'unit = "{row.unit}"',
        f"samples = {DIP_SAMPLES}",
        f"corners = [{corners}]",
        'reason = "the corners where a supply dip recovers slowest, run outside CI"',
        "stretch = true",
        f'about = "Row {row.name} over {DIP_SAMPLES} fixed-seed mismatch samples"',
    ]) + "\n"


def drawn_cells(path=CONFIG):
    config = tomllib.loads((ROOT / path).read_text())
    return [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]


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


# MISMATCH SAMPLES OF THE DIP BENCH

@dataclass
class Sample:
    recovery: float  # us, the slowest dip
    dips: dict  # us by dip name


def printed_figures(path):
    """NAME = VALUE lines of a post script's log."""
    figures = {}
    for line in Path(path).read_text().splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures


def sample_results(out, corner):
    """Each sample's recovery at a corner from a sampled run's values and post logs, by sample number."""
    values = ROOT / out / "spec" / "values.csv"
    if not values.is_file():
        return {}
    found = {}
    for line in values.read_text().splitlines()[1:]:
        fields = line.split(",")
        if len(fields) < 3 or fields[0] != SAMPLED_ROW:
            continue
        place = SAMPLE_PLACE.match(fields[1])
        if not place or place.group(1) != corner:
            continue
        sample = int(place.group(2))
        log = ROOT / out / "spec" / "dip" / f"{corner}_sample_{sample}" / "post.log"
        figures = printed_figures(log) if log.is_file() else {}
        found[sample] = Sample(float(fields[2]), {level: figures.get(f"recovery_{level}_us") for level in DIP_LEVELS})
    return dict(sorted(found.items()))


def slowest(samples, level=None):
    """The sample with the slowest recovery, of one dip or of all three, as (sample, us)."""
    pairs = [(number, sample.recovery if level is None else sample.dips[level]) for number, sample in samples.items()]
    pairs = [pair for pair in pairs if pair[1] is not None]
    return max(pairs, key=lambda pair: pair[1]) if pairs else None


def samples_lines(found, row, drawn, reasons):
    """The section on the dip bench over mismatch samples, from {corner: {sample: Sample}}."""
    lines = [
        "## Supply dips over mismatch samples",
        "",
        f"The dip bench also runs over {DIP_SAMPLES} fixed-seed mismatch samples at {join(list(SAMPLED_CORNERS))},"
        f" on the sign-off's own netlists ({join(drawn)} extracted), through a configuration that adds row {row.name}"
        f" with samples at those corners (build/crossings/dip_samples.toml). A sample's recovery is the slowest of"
        f" its three dips, against the {row.name} limit ({row.limit}).",
        "",
        "| Corner | Samples with a value | Slowest recovery | Median | "
        + " | ".join(f"After {int(level) / 10:.1f} V, slowest" for level in DIP_LEVELS) + " |",
        "|---" * (4 + len(DIP_LEVELS)) + "|",
    ]
    over = []
    for corner in SAMPLED_CORNERS:
        samples = found.get(corner, {})
        worst = slowest(samples)
        if worst is None:
            lines.append(f"| {corner} | 0 of {DIP_SAMPLES} | no value | | " + " | ".join("" for _ in DIP_LEVELS) + " |")
            continue
        number_of, value = worst
        level = max(DIP_LEVELS, key=lambda name: samples[number_of].dips[name] or 0)
        median = statistics.median(sample.recovery for sample in samples.values())
        cells = []
        for name in DIP_LEVELS:
            pair = slowest(samples, name)
            cells.append(f"{number(pair[1])} us (sample {pair[0]})" if pair else "no value")
        lines.append(f"| {corner} | {len(samples)} of {DIP_SAMPLES} | {number(value)} us (sample {number_of},"
                     f" {int(level) / 10:.1f} V) | {number(median)} us | " + " | ".join(cells) + " |")
        over += [f"{corner} sample {sample} ({number(item.recovery)} us)" for sample, item in samples.items()
                 if item.recovery > row.max]
    lines.append("")
    if over:
        lines.append(f"Over the limit: {join(over)}.")
    else:
        lines.append(f"No sample passes {number(row.max)} {row.unit}.")
    lacking = [corner for corner in SAMPLED_CORNERS if len(found.get(corner, {})) < DIP_SAMPLES]
    for corner in lacking:
        lines += ["", f"At {corner}, {DIP_SAMPLES - len(found.get(corner, {}))} samples gave no value:"
                      f" {reasons.get(corner, 'signoff printed no reason').replace('|', '/')}"]
    return lines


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


def render(points, rows, results, samples=None):
    """doc/crossings.md from {(crossing name, figure): Result}, and the dip samples' section when given."""
    figures = list(rows)
    lines = [
        "Generated by smidge/crossings.py (`make crossings`): the crossings on the schematic without mismatch, and"
        " the dip bench over mismatch samples. Do not edit.",
        "",
        "# Crossings",
        "",
        f"The {join(BENCHES)} benches run with `signoff sim` at each crossing"
        f" of process {', '.join(PROCESSES[:-1])} and {PROCESSES[-1]} with {TEMPS[0]} and {TEMPS[1]} C"
        f" and {SUPPLIES[0]:g} and {SUPPLIES[1]:g} V, on the schematic and without mismatch."
        " Every cell is the figure that signoff printed, and a miss gives the limit of its row.",
        "The specification holds the dac rows at 0 and 70 C, the line row at 27 C and the tc row at 1.8 V,"
        " but here every bench runs at the crossing's own temperature and supply"
        " (the line bench still sweeps 1.62 to 1.98 V and the temp bench 0 to 70 C)."
        " The wake bench runs all six of its PD sequences at each crossing, and each of its cells is the worst"
        " of the sequences that its row judges.",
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
    if samples is not None:
        lines += ["", *samples_lines(*samples)]
    return "\n".join(lines) + "\n"


def join(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


# RUNS

def signoff_sim(command, log):
    """One signoff sim, its printed text kept in log. Returns the text and exit code."""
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
    (ROOT / log).write_text(text)
    return text, code


def run(config, point, bench):
    """One bench at one crossing in its own folder. Returns the printed text and exit code."""
    out = FOLDER / "runs" / point.name / bench
    command = ["signoff", "sim", str(config), bench, "--corner", point.name, "--samples", "0", "--schematic",
               "--at", f"temp={point.temp:g}", "--at", f"vdd={point.vdd:g}", "-j", "1", "--out", str(out)]
    return signoff_sim(command, out.parent / f"{bench}.log")


def sample_out(corner):
    return FOLDER / "samples" / corner


def run_samples(config, corner):
    """The dip bench over the mismatch samples at one corner, on the sign-off's netlists."""
    out = sample_out(corner)
    command = ["signoff", "sim", str(config), "dip", "--corner", corner, "--samples", str(DIP_SAMPLES), "-j", "1",
               "--out", str(out)]
    return signoff_sim(command, FOLDER / "samples" / f"{corner}.log")


def unmeasured(text):
    """What signoff printed about the sampled row when some samples gave no value."""
    for line in text.splitlines():
        found = ROW_LINE.match(line.strip())
        if found and found.group(1) == SAMPLED_ROW and found.group(2) != "met on the schematic":
            return found.group(3)
    last = next((line.strip() for line in reversed(text.splitlines()) if line.strip()), "no output")
    return last


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smidge.crossings",
                                     description="Start-up, supply dip, DAC, compliance, line, temperature, wake-up and power-down benches at the 16 crossings.")
    parser.add_argument("--parallel", type=int, default=PARALLEL, help="signoff runs at once")
    args = parser.parse_args(argv)

    points = crossings()
    rows = rows_of(FIGURES, spec_rows(CONFIG))
    shutil.rmtree(ROOT / FOLDER, ignore_errors=True)
    (ROOT / FOLDER).mkdir(parents=True)
    config = FOLDER / "crossings.toml"
    (ROOT / config).write_text(config_text(points))
    sampled = FOLDER / "dip_samples.toml"
    (ROOT / sampled).write_text(samples_config_text(rows["dip.recovery_us"]))
    for path in (config, sampled):
        checked = subprocess.run(["signoff", "validate", str(path)], cwd=ROOT, capture_output=True, text=True)
        if checked.returncode != 0:
            print(f"crossings: {path} is not valid: {checked.stdout.strip()} {checked.stderr.strip()}", file=sys.stderr)
            return 1
    for point in points:
        (ROOT / FOLDER / "runs" / point.name).mkdir(parents=True)
    (ROOT / FOLDER / "samples").mkdir()

    # LONGEST RUNS FIRST
    # The sampled runs take longest, then the benches that sweep the most points.
    jobs = [*SAMPLED_CORNERS, *sorted(itertools.product(points, BENCHES), key=lambda job: job[1] not in LONG_BENCHES)]
    started = time.monotonic()
    with ThreadPoolExecutor(args.parallel) as pool:
        outputs = dict(zip(jobs, pool.map(
            lambda job: run_samples(sampled, job) if isinstance(job, str) else run(config, *job), jobs)))
    sample_outputs = {corner: outputs.pop(corner) for corner in SAMPLED_CORNERS}

    results = {}
    failed = 0
    for (point, bench), (text, code) in outputs.items():
        failed += code != 0
        printed = parse_output(text, code)
        for figure, row in rows.items():
            if figure.startswith(bench + "."):
                results[point.name, figure] = result_of(printed, row, text, code)

    found, reasons = {}, {}
    for corner, (text, code) in sample_outputs.items():
        found[corner] = sample_results(sample_out(corner), corner)
        if len(found[corner]) < DIP_SAMPLES:
            reasons[corner] = unmeasured(text)
        failed += code != 0
    (ROOT / DOC).write_text(render(points, rows, results, (found, rows["dip.recovery_us"], drawn_cells(), reasons)))

    misses = sum(result.status != "met" for result in results.values())
    lacking = sum(DIP_SAMPLES - len(samples) for samples in found.values())
    print(f"crossings: {len(jobs)} runs in {(time.monotonic() - started) / 60:.1f} min, {misses} of {len(results)}"
          f" figures missed or without a value, {lacking} dip samples without a value, {failed} signoff runs exited"
          f" non-zero; wrote {DOC}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
