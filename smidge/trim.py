import argparse
import math
import os
import sys
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

from smidge.measure import SN_LIMIT
from smidge.spice import Spice, SpiceError

TARGET = 100e-9
LOWEST = 10e-9
HIGHEST = 1e-6
MID_CODE = 32
LAST_CODE = 63
FIXED_UNITS = 48
MID_UNITS = 80
BITS = 6

TRIM_TEMP = 27
TRIM_VDD = 1.8
TEMPERATURES = (0, 27, 70)
SUPPLIES = (1.62, 1.8, 1.98)
LOAD_VDD = 1.8
OUTPUTS = ("IOUT1", "IOUT2")
SN = "v(xdut.xstartup.sn)"

# Either output at any code and corner in the running state. The zero-current state sinks
# leakage (0.1 nA) with SN high.
RUNNING = (30e-9, 300e-9)

ROOT = Path(__file__).resolve().parents[1]
# the top level with the capacitance of the macro's wiring between its blocks (layout/wiring.py)
TOP_LEVEL = ROOT / "circuit" / "smidge_bias_wired.spice"
LEAF_CELLS = ("smidge_core", "smidge_startup", "smidge_dac", "smidge_sink")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# The default trapezoidal method makes the macro's node currents alternate from one time
# step to the next by several percent, so every deck integrates with gear.
METHOD = ".option method=gear"


# PROCEDURE

def validate(measurement, name="measurement"):
    """Return the measurement as a float, or raise ValueError for one that trim cannot use."""
    if measurement is None:
        raise ValueError(f"{name} is missing")
    if isinstance(measurement, bool) or not isinstance(measurement, Real):
        raise ValueError(f"{name} {measurement!r} is not a number")
    value = float(measurement)
    if math.isnan(value):
        raise ValueError(f"{name} is NaN")
    if value < 0:
        raise ValueError(f"{name} {value:g} A is negative")
    if not LOWEST <= value <= HIGHEST:
        raise ValueError(f"{name} {value:g} A is outside {LOWEST:g} to {HIGHEST:g} A")
    return value


def estimate_code(i_mid, target=TARGET):
    """Code from the ideal DAC law I(code) = I_mid * (48 + code) / 80, and whether it was clamped."""
    i_mid = validate(i_mid, "mid-code current")
    ideal = MID_UNITS * target / i_mid - FIXED_UNITS
    code = math.floor(ideal + 0.5)
    clamped = min(max(code, 0), LAST_CODE)
    return clamped, clamped != code


@dataclass
class SearchResult:
    code: int
    current: float
    at_limit: bool
    steps: list  # (code, current) in the order measured


def search(measure, start_code, target=TARGET):
    """Step one code at a time from start_code until the error changes sign or the range ends."""
    if not 0 <= start_code <= LAST_CODE:
        raise ValueError(f"start code {start_code} is outside 0 to {LAST_CODE}")
    code = start_code
    current = validate(measure(code), f"current at code {code}")
    steps = [(code, current)]
    direction = -1 if current > target else 1
    while current != target and 0 <= code + direction <= LAST_CODE:
        code += direction
        current = validate(measure(code), f"current at code {code}")
        steps.append((code, current))
        if (current > target) != (direction < 0):
            break

    best_code, best_current = min(steps, key=lambda step: abs(step[1] - target))
    return SearchResult(best_code, best_current, best_code in (0, LAST_CODE), steps)


def worst_error(records, target=TARGET):
    """Worst error from target over (condition, output, current) records.

    Returns the magnitude and signed value in % and the (condition, output) where it occurred.
    """
    records = list(records)
    if not records:
        raise ValueError("no records")
    worst = None
    for condition, output, current in records:
        current = validate(current, f"{output} at {condition}")
        error = (current - target) / target * 100
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, (condition, output))
    return abs(worst[0]), worst[0], worst[1]


@dataclass
class TrimResult:
    code: int
    at_limit: bool
    error_pct: float
    error_signed_pct: float
    place: tuple  # (condition, output)
    conditions: list  # (condition, output, current)
    mid_current: float
    estimate: int
    clamped: bool
    steps: list  # (code, current) in the order measured

    def report(self):
        lines = [f"Mid-code output {self.mid_current * 1e9:.2f} nA, estimated code {self.estimate}"]
        if self.clamped:
            lines.append("The estimate was clamped to the code range.")
        lines.append("Search: " + ", ".join(f"{code} ({current * 1e9:.2f} nA)" for code, current in self.steps))
        lines.append(f"Trim code {self.code}")
        if self.at_limit:
            lines.append(f"The code sits at a range limit ({self.code}), so the output may not reach 100 nA.")
        lines.append("")
        lines.append(f"{'condition':<16} {'output':<6} {'current nA':>10} {'error %':>8}")
        for condition, output, current in self.conditions:
            error = (current - TARGET) / TARGET * 100
            lines.append(f"{str(condition):<16} {output:<6} {current * 1e9:>10.3f} {error:>+8.3f}")
        lines.append("")
        condition, output = self.place
        lines.append(f"Worst error {self.error_signed_pct:+.3f}% on {output} at {condition}")
        return "\n".join(lines)


# TRANSISTOR BENCH

def check_running(outputs, sn, where):
    """Raise SpiceError unless both outputs are in the running band and SN is low."""
    faults = []
    if sn is not None and sn > SN_LIMIT:
        faults.append(f"SN is {sn:.3g} V, above {SN_LIMIT} V")
    for output, current in zip(OUTPUTS, outputs):
        if not RUNNING[0] <= current <= RUNNING[1]:
            faults.append(f"{output} is {current * 1e9:.3g} nA, outside {RUNNING[0] * 1e9:g} to {RUNNING[1] * 1e9:g} nA")
    if faults:
        raise SpiceError(f"not the running state at {where}: {'; '.join(faults)}")


@dataclass(frozen=True)
class Condition:
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.temp:g} C {self.vdd:.2f} V"


def load_device(name, output, supply):
    width, length = 2, 1
    return (
        f"X{name} {output} {output} {supply} {supply} sky130_fd_pr__pfet_01v8 W={width} L={length}"
        f" ad={0.29 * width:.2f} as={0.29 * width:.2f} pd={2 * (width + 0.29):.2f} ps={2 * (width + 0.29):.2f}"
    )


def trim_deck(includes):
    deck = ["smidge_bias trim", METHOD]
    deck += [f".include {Path(path).resolve()}" for path in includes]
    deck += ["", "* SUPPLY AND TRIM PINS", f"VDD VDD 0 {TRIM_VDD}"]
    for bit in range(BITS):
        deck += [f"VT{bit} TS{bit} 0 0", f"RT{bit} TS{bit} T{bit} 1k"]
    pins = " ".join(f"T{bit}" for bit in range(BITS))
    deck += ["", "* MACRO", f"XDUT VDD 0 PD {pins} IOUT1 IOUT2 smidge_bias", "RPD PD 0 1k"]
    deck += ["", "* RECEIVING LOADS"]
    for number in (1, 2):
        deck += [load_device(f"LOAD{number}", f"IOUT{number}", f"LOAD{number}"), f"VLOAD{number} LOAD{number} 0 {LOAD_VDD}"]
    deck += ["", f".save i(VLOAD1) i(VLOAD2) i(VDD) {SN}", ".end"]
    return deck


class TrimBench:
    """The macro with its pins and loads, held in one ngspice process for one mismatch draw."""

    def __init__(self, includes, log, build_deck=None):
        for path in includes:
            if not Path(path).is_file():
                raise FileNotFoundError(f"{path}: no such file")
        self.log = log
        self.deck = (build_deck or trim_deck)(includes)
        log.write("\n".join(self.deck) + "\n\n")
        self.spice = Spice(log)
        self.spice.load(self.deck)
        self.code = None
        self.condition = None

    def set(self, code, condition):
        if condition != self.condition:
            self.spice.temperature(condition.temp)
            self.spice.alter("VDD", condition.vdd)
        if condition != self.condition or code != self.code:
            for bit in range(BITS):
                level = condition.vdd if code >> bit & 1 else 0
                self.spice.alter(f"VT{bit}", level)
        self.code, self.condition = code, condition

    def outputs(self, code, condition):
        """Both output currents (positive sinks) at one code and condition.

        Each is an operating point, so it assumes a settled code. On a tester the outputs need
        the code-write wait of the datasheet (the code_step bench) before they are read.
        """
        self.set(code, condition)
        where = f"code {code}, {condition}"
        found = {}

        def check():
            found["outputs"] = [-self.spice.value(f"i(VLOAD{number})") for number in (1, 2)]
            found["sn"] = self.spice.value(SN)
            check_running(found["outputs"], found["sn"], where)

        self.spice.checked("op", check)
        currents = found["outputs"]
        supply = -self.spice.value("i(VDD)")
        note = " (transient op)" if self.spice.transient_op else ""
        self.log.write(
            f"# {where}: IOUT1 {currents[0]:.4e} A, IOUT2 {currents[1]:.4e} A,"
            f" supply {supply:.4e} A, SN {found['sn']:.3g} V{note}\n"
        )
        for output, current in zip(OUTPUTS, currents):
            validate(current, f"{output} at {where}")
        return currents


def trim_search(bench):
    """The trim at 27 C and 1.8 V on a bench: mid-code mean, estimate, whether clamped, and the search."""
    trim_point = Condition(TRIM_TEMP, TRIM_VDD)
    mid = validate(sum(bench.outputs(MID_CODE, trim_point)) / 2, "mid-code current")
    estimate, clamped = estimate_code(mid)
    found = search(lambda code: sum(bench.outputs(code, trim_point)) / 2, estimate)
    return mid, estimate, clamped, found


def trim_transistors(includes, log):
    """Trim at 27 C and 1.8 V, then check both outputs over temperature and supply at the kept code."""
    bench = TrimBench(includes, log)
    mid, estimate, clamped, found = trim_search(bench)

    records = []
    for temp in TEMPERATURES:
        for vdd in SUPPLIES:
            condition = Condition(temp, vdd)
            for output, current in zip(OUTPUTS, bench.outputs(found.code, condition)):
                records.append((condition, output, current))
    magnitude, signed, place = worst_error(records)

    result = TrimResult(
        code=found.code,
        at_limit=found.at_limit,
        error_pct=magnitude,
        error_signed_pct=signed,
        place=place,
        conditions=records,
        mid_current=mid,
        estimate=estimate,
        clamped=clamped,
        steps=found.steps,
    )
    log.write("\n" + result.report() + "\n")
    return result


# COMMAND LINE

def header_lines(process, seed, pdk_root):
    models = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    lines = [
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {models}/continuous/parameters_fet_{process}.spice",
        f".include {models}/continuous/parameters_res_nom.spice",
        f".include {models}/continuous/parameters_cap_nom.spice",
        f".include {models}/continuous/models_global.spice",
        f".include {models}/continuous/models_fet.spice",
        f".include {models}/corners/{process}.spice",
    ]
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines += [f".temp {TRIM_TEMP}", f".param vdd={TRIM_VDD}"]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smidge.trim", description="Trim the transistor-level macro.")
    parser.add_argument("--corner", default="tt", choices=PROCESSES, help="process corner")
    parser.add_argument("--seed", type=int, help="mismatch seed (no mismatch when left out)")
    parser.add_argument("--dir", default="build/trim", help="folder for the header and the log")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("trim: PDK_ROOT is not set", file=sys.stderr)
        return 1
    run = "nominal" if args.seed is None else f"seed{args.seed}"
    folder = Path(args.dir) / f"{args.corner}_{run}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(header_lines(args.corner, args.seed, pdk_root)) + "\n")
    includes = [header] + [ROOT / "circuit" / f"{cell}.spice" for cell in LEAF_CELLS] + [TOP_LEVEL]

    with open(folder / "trim.log", "w") as log:
        try:
            result = trim_transistors(includes, log)
        except (SpiceError, ValueError, OSError) as error:
            log.write(f"\nFAILED: {error}\n")
            print(f"trim: {error}", file=sys.stderr)
            return 1
    print(f"Corner {args.corner}, {'no mismatch' if args.seed is None else f'mismatch seed {args.seed}'}")
    print(result.report())
    print(f"Log in {folder / 'trim.log'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
