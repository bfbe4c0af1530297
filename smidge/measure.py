import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

DAC_CODES = 64
MID_CODE = 32
SETTLE_BAND = 0.1
TIGHT_BAND = 0.01
ALTERNATION_LIMIT = 0.005  # share of the final value
TAIL_STEPS = 10
SN_LIMIT = 0.1  # V
INJECTION_LIMIT = 0.002  # share of Iref
OP_AGREEMENT = 0.05
PEAK_START = 1e-6  # s
SUPPLY_TOLERANCE = 1e-4  # share of the full supply
HALF_LSB = 0.00625  # share of the operating point, half of the 1.25% nominal step
MID_UNITS = 80  # DAC units at mid code
PIN_BITS = 6
PIN_TOLERANCE = 0.1  # LSB
ENTRY_BAND = 0.01  # share of the operating point
PD_QUIET = 0.05  # share of PD's top under which the pin counts as still low
ENTRY_HOLD = 50e-6  # s, shortest power-down judged as an entry
WAKE_WINDOW = 1e-3  # s, shortest time with PD low judged as a wake-up


# WRDATA FILES

def read_wrdata(path, vectors, min_points=2):
    """Read an ngspice wrdata file of `vectors` vectors on one scale.

    wrdata writes a "scale value" pair for every vector, so every row holds
    2 * vectors numbers and the scale columns must agree.
    Returns the scale and a list of value arrays.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if text and not text.endswith("\n"):
        raise ValueError(f"{path}: the last line has no end, so the file may be cut short")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 * vectors:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, {2 * vectors} expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise ValueError(f"{path}:{number}: value is not finite in {line.strip()!r}")
        rows.append(row)
    if len(rows) < min_points:
        raise ValueError(f"{path}: {len(rows)} points, at least {min_points} needed")

    data = np.array(rows)
    scale = data[:, 0]
    for column in range(2, 2 * vectors, 2):
        if not np.array_equal(data[:, column], scale):
            raise ValueError(f"{path}: scale column {column + 1} differs from column 1")
    return scale, [data[:, column] for column in range(1, 2 * vectors, 2)]


def _series(x, y, min_points=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise ValueError(f"sweep and values differ in shape: {x.shape} and {y.shape}")
    if len(x) < min_points:
        raise ValueError(f"{len(x)} points, at least {min_points} needed")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("a value is NaN or infinite")
    return x, y


# FIGURES

def box_tc_ppm(temps, currents):
    temps, currents = _series(temps, currents)
    span = temps.max() - temps.min()
    mean = currents.mean()
    if span <= 0:
        raise ValueError("the temperature sweep has no span")
    if mean <= 0:
        raise ValueError(f"mean current {mean:g} A is not positive")
    return (currents.max() - currents.min()) / (mean * span) * 1e6


def line_sensitivity(vdds, currents, v_nominal=1.8):
    """Box line sensitivity and signed endpoint slope, both in %/V of the current at v_nominal."""
    vdds, currents = _series(vdds, currents)
    order = np.argsort(vdds)
    vdds, currents = vdds[order], currents[order]
    span = vdds[-1] - vdds[0]
    if span <= 0:
        raise ValueError("the supply sweep has no span")
    if not vdds[0] <= v_nominal <= vdds[-1]:
        raise ValueError(f"nominal supply {v_nominal} V is outside the sweep")
    nominal = np.interp(v_nominal, vdds, currents)
    if nominal <= 0:
        raise ValueError(f"current at {v_nominal} V is {nominal:g} A, not positive")
    box = (currents.max() - currents.min()) / (nominal * span) * 100
    slope = (currents[-1] - currents[0]) / (nominal * span) * 100
    return box, slope


@dataclass
class DacFigures:
    range_down_pct: float
    range_up_pct: float
    step_max_pct: float
    step_min_pct: float


def dac_figures(codes, currents):
    codes, currents = _series(codes, currents)
    if not np.array_equal(codes, np.arange(DAC_CODES)):
        raise ValueError(f"codes must be exactly 0 to {DAC_CODES - 1} in order")
    mid = currents[MID_CODE]
    if mid <= 0:
        raise ValueError(f"mid-code current {mid:g} A is not positive")
    steps = np.diff(currents) / mid * 100
    return DacFigures(
        range_down_pct=(mid - currents[0]) / mid * 100,
        range_up_pct=(currents[-1] - mid) / mid * 100,
        step_max_pct=float(steps.max()),
        step_min_pct=float(steps.min()),
    )


def alternation(current, final):
    """Largest step-to-step alternation of a waveform, as a share of its final value.

    An alternation is three successive differences of alternating sign (up, down, up or the
    reverse), and its size is the smallest of the three. A settling waveform has none; the
    trapezoidal method's ringing has them at every step.
    """
    current = np.asarray(current, dtype=float)
    if final <= 0:
        raise ValueError(f"final current {final:g} A is not positive")
    steps = np.diff(current)
    if len(steps) < 3:
        return 0.0
    first, second, third = steps[:-2], steps[1:-1], steps[2:]
    alternating = (first * second < 0) & (second * third < 0)
    if not np.any(alternating):
        return 0.0
    size = np.minimum(np.minimum(np.abs(first), np.abs(second)), np.abs(third))
    return float(size[alternating].max() / final)


def settle_us(time, current, final, band=SETTLE_BAND):
    """Last time outside +-band (10%) of `final` (the operating point), in us from t = 0.

    A waveform that alternates from step to step by more than 0.5% of `final` after that
    time (or over its last ten steps, whichever is longer) is refused, because such samples
    are integration error and not the circuit's settling. The start-up kick before it moves
    by microamps within a few time steps and is not judged.
    """
    time, current = _series(time, current)
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    if not np.isfinite(final) or final <= 0:
        raise ValueError(f"final current {final:g} A is not positive")
    if not 0 < band < 1:
        raise ValueError(f"band {band:g} is not a share between 0 and 1")
    outside = np.flatnonzero(np.abs(current - final) > band * final)
    last_exit = outside[-1] if len(outside) else 0
    ringing = alternation(current[min(last_exit, len(current) - TAIL_STEPS):], final)
    if ringing > ALTERNATION_LIMIT:
        raise ValueError(
            f"the waveform alternates from step to step by {ringing:.2%} of its final value,"
            f" over the {ALTERNATION_LIMIT:.1%} allowed: integration ringing, not settling"
        )
    return time[last_exit] * 1e6 if len(outside) else time[0] * 1e6


def peak_ratio(outputs, operating, time=None):
    """Largest output over its own operating point.

    With `time`, the first microsecond is left out. A transient under uic starts from
    initial conditions that disagree with the device charges, and the displacement current
    of that first step reaches microamps in the loads without any circuit action behind it.
    """
    if time is not None:
        kept = np.asarray(time) >= PEAK_START
        if not np.any(kept):
            raise ValueError(f"no sample after {PEAK_START * 1e6:g} us")
        outputs = [np.asarray(current)[kept] for current in outputs]
    return max(float(np.max(current)) / op for current, op in zip(outputs, operating))


def error_pct(currents, target=100e-9):
    """Worst error from target in %: magnitude, signed value and index."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 1 or len(currents) == 0:
        raise ValueError("no currents")
    if not np.all(np.isfinite(currents)):
        raise ValueError("a current is NaN or infinite")
    if target <= 0:
        raise ValueError(f"target {target:g} A is not positive")
    errors = (currents - target) / target * 100
    worst = int(np.argmax(np.abs(errors)))
    return abs(float(errors[worst])), float(errors[worst]), worst


# SUPPLY DIPS

@dataclass
class Dip:
    level: float  # V, lowest supply
    start: int  # first sample below the full supply
    back: int  # first sample at the full supply again
    end: int  # last sample of the recovery window

    @property
    def name(self):
        return f"{self.level * 10:02.0f}"


def supply_dips(supply):
    """Each dip of a supply that starts and ends at its full value, with its recovery window.

    A dip runs from the first sample below the full supply to the first sample back at it, and
    its recovery window from there to the start of the next dip or the end of the transient.
    """
    supply = np.asarray(supply, dtype=float)
    full = supply[0]
    if full <= 0:
        raise ValueError(f"the supply starts at {full:g} V, not a positive full supply")
    low = supply < full * (1 - SUPPLY_TOLERANCE)
    if np.any(supply > full * (1 + SUPPLY_TOLERANCE)):
        raise ValueError(f"the supply rises above its starting value {full:g} V")
    if low[-1]:
        raise ValueError("the supply does not return to its full value before the end")
    edges = np.diff(low.astype(int))
    starts = np.flatnonzero(edges == 1) + 1
    backs = np.flatnonzero(edges == -1) + 1
    if len(starts) == 0:
        raise ValueError("the supply never dips")
    ends = [*(starts[1:] - 1), len(supply) - 1]
    dips = [Dip(float(supply[start:back].min()), int(start), int(back), int(end))
            for start, back, end in zip(starts, backs, ends)]
    for dip in dips:
        if abs(dip.level * 10 - round(dip.level * 10)) > 0.01:
            raise ValueError(f"a dip reaches {dip.level:.4g} V, and only a whole tenth of a volt names its figure")
    names = [dip.name for dip in dips]
    if len(set(names)) != len(names):
        raise ValueError(f"two dips reach the same level ({', '.join(names)})")
    return dips


# START-UP COMPARATOR

@dataclass
class Trip:
    trip: float  # loop current at which the pull-up wins, share of the operating point
    hold: float  # test devices' net pull-down over the pull-up, at the operating point


def _crossing(x, y, index):
    """x where y crosses zero between samples index and index + 1."""
    y0, y1 = y[index], y[index + 1]
    return float(x[index] + (x[index + 1] - x[index]) * y0 / (y0 - y1))


def comparator_trip(pg, output, pg_current, net, pullup):
    """Trip point and hold ratio of the start-up comparator from an open-loop sweep of PG.

    The loop's operating point is where the source on PG changes from sinking to sourcing as
    PG rises. From there towards higher PG (less loop current) the trip is the first point
    where the net current into D, pull-up less pull-down, turns positive.
    """
    pg, output, pg_current, net, pullup = (np.asarray(v, dtype=float) for v in (pg, output, pg_current, net, pullup))
    if len(pg) < 3 or np.any(np.diff(pg) <= 0):
        raise ValueError("PG is not a rising sweep of three points or more")
    falls = np.flatnonzero((pg_current[:-1] > 0) & (pg_current[1:] <= 0))
    if not len(falls):
        raise ValueError("the source on PG never changes sign: no loop equilibrium in the sweep")
    k = int(falls[0])
    where = _crossing(pg, pg_current, k)
    operating = float(np.interp(where, pg[k:k + 2], output[k:k + 2]))
    if operating <= 0:
        raise ValueError(f"the output at the loop equilibrium is {operating:g} A, not positive")
    net_op = float(np.interp(where, pg[k:k + 2], net[k:k + 2]))
    pullup_op = float(np.interp(where, pg[k:k + 2], pullup[k:k + 2]))
    if pullup_op <= 0:
        raise ValueError(f"the pull-up at the loop equilibrium is {pullup_op:g} A, not positive")
    if net_op >= 0:
        raise ValueError("the pull-up wins at the operating point, so the injection would run there")
    beyond = np.flatnonzero((net[k:-1] <= 0) & (net[k + 1:] > 0)) + k
    if not len(beyond):
        raise ValueError("the pull-up never wins towards lower loop current")
    j = int(beyond[0])
    trip_pg = _crossing(pg, net, j)
    trip_output = float(np.interp(trip_pg, pg[j:j + 2], output[j:j + 2]))
    return Trip(trip_output / operating, 1 - net_op / pullup_op)


# TRIM PIN LEVELS

def pin_levels(level, outputs, bit):
    """VIL and VIH of one trim pin, swept from 0 V to the supply with the others at mid code.

    The pin reads as 0 while both outputs stay within a tenth of an LSB of their value with
    the pin at 0 V, and as 1 while they stay that close to their value with the pin at the
    supply. VIL is the highest level up to which the pin reads 0 throughout, and VIH the lowest
    level from which it reads 1 up to the supply, both interpolated between samples. The LSB is
    the mid-code output over 80, and mid code is the top of the sweep for TRIM5 and its bottom
    for every other pin.
    """
    level = np.asarray(level, dtype=float)
    outputs = [np.asarray(current, dtype=float) for current in outputs]
    for current in outputs:
        _series(level, current, min_points=3)
    if np.any(np.diff(level) <= 0):
        raise ValueError(f"TRIM{bit}: the level is not a rising sweep")
    if not 0 <= bit < PIN_BITS:
        raise ValueError(f"no trim pin {bit}")

    mid = [current[-1] if bit == PIN_BITS - 1 else current[0] for current in outputs]
    if min(mid) <= 0:
        raise ValueError(f"TRIM{bit}: the mid-code output is not positive")
    lsb = np.array(mid) / MID_UNITS
    for current, unit in zip(outputs, lsb):
        steps = (current[-1] - current[0]) / unit
        if not 0.5 <= steps / 2 ** bit <= 1.5:
            raise ValueError(f"TRIM{bit} moves an output by {steps:.3g} LSB, {2 ** bit} expected")

    low = np.max([np.abs(current - current[0]) / unit for current, unit in zip(outputs, lsb)], axis=0)
    high = np.max([np.abs(current - current[-1]) / unit for current, unit in zip(outputs, lsb)], axis=0)
    first = int(np.flatnonzero(low > PIN_TOLERANCE)[0])
    last = int(np.flatnonzero(high > PIN_TOLERANCE)[-1])
    vil = _crossing(level, low - PIN_TOLERANCE, first - 1)
    vih = _crossing(level, high - PIN_TOLERANCE, last)
    return vil, vih


def pin_fall(outputs, bit):
    """Largest fall of either output below both of its rail values during one pin's sweep, share of mid code."""
    falls = []
    for current in outputs:
        current = np.asarray(current, dtype=float)
        mid = current[-1] if bit == PIN_BITS - 1 else current[0]
        falls.append((min(current[0], current[-1]) - current.min()) / mid)
    return max(falls)


def pin_supply(level, idd):
    """Supply current with every pin at 0 V, at its peak and where, and with every pin at the supply."""
    level, idd = _series(level, idd, min_points=3)
    if np.any(np.diff(level) <= 0):
        raise ValueError("the level is not a rising sweep")
    peak = int(np.argmax(idd))
    return float(idd[0]), float(idd[peak]), float(level[peak]), float(idd[-1])


# COMMAND LINE

def _figure(name, value):
    print(f"{name} = {value:.4f}")


def _tc(folder, args):
    temps, (i1, i2) = read_wrdata(folder / args.file, 2)
    _figure("tc_ppm", max(box_tc_ppm(temps, i1), box_tc_ppm(temps, i2)))


def _line(folder, args):
    vdds, outputs = read_wrdata(folder / args.file, 2)
    figures = [line_sensitivity(vdds, current, args.nominal) for current in outputs]
    box, slope = max(figures, key=lambda figure: figure[0])
    _figure("ls_pct_per_v", box)
    _figure("ls_signed_pct_per_v", slope)


def _dac(folder, args):
    codes, outputs = read_wrdata(folder / args.file, 2, min_points=DAC_CODES)
    figures = [dac_figures(codes, current) for current in outputs]
    _figure("range_down_pct", min(figure.range_down_pct for figure in figures))
    _figure("range_up_pct", min(figure.range_up_pct for figure in figures))
    _figure("step_max_pct", max(figure.step_max_pct for figure in figures))
    _figure("step_min_pct", min(figure.step_min_pct for figure in figures))


class CheckFailed(Exception):
    pass


def _operating_point(path):
    _, operating = read_wrdata(path, 3, min_points=1)
    if len(operating[0]) != 1:
        raise ValueError(f"{path.name}: {len(operating[0])} rows, one operating point expected")
    op1, op2, iref = (float(values[0]) for values in operating)
    for name, value in (("i1", op1), ("i2", op2), ("Iref", iref)):
        if value <= 0:
            raise ValueError(f"{path.name}: operating point {name} {value:g} A is not positive")
    return (op1, op2), iref


def _end_state(index, outputs, operating, sn, injection, iref):
    """Why the sample at index is not the settled state, or an empty list."""
    faults = []
    if sn[index] > SN_LIMIT:
        faults.append(f"SN is {sn[index]:.3g} V, above {SN_LIMIT} V")
    if injection[index] > INJECTION_LIMIT * iref:
        faults.append(f"injection is {injection[index]:.3g} A, above {INJECTION_LIMIT:.1%} of Iref ({iref:.3g} A)")
    for name, current, op in zip(("i1", "i2"), outputs, operating):
        if abs(current[index] - op) > OP_AGREEMENT * op:
            faults.append(
                f"{name} is {current[index]:.4g} A, more than {OP_AGREEMENT:.0%} from its operating point {op:.4g} A"
            )
    return faults


def _window_end(where, index, outputs, operating, sn, injection, iref, state):
    """Why the last sample of a recovery window is not the settled state, each fault prefixed with where."""
    outside = [
        f"{name} {(current[index] - op) / op:+.1%}"
        for name, current, op in zip(("i1", "i2"), outputs, operating)
        if abs(current[index] - op) > SETTLE_BAND * op
    ]
    if outside:
        return [f"{where}, {' and '.join(outside)} from the operating point, outside {SETTLE_BAND:.0%}: {state}"]
    return [f"{where}, {fault}" for fault in _end_state(index, outputs, operating, sn, injection, iref)]


def _settle(folder, args):
    time, (i1, i2, sn, injection) = read_wrdata(folder / args.wave, 4)
    operating, iref = _operating_point(folder / args.op)
    outputs = (i1, i2)

    faults = _end_state(-1, outputs, operating, sn, injection, iref)
    if faults:
        raise CheckFailed("at the end, " + "; ".join(faults))
    _figure("settle_us", max(settle_us(time, current, op) for current, op in zip(outputs, operating)))
    _figure("settle_1pct_us", max(settle_us(time, current, op, TIGHT_BAND) for current, op in zip(outputs, operating)))
    _figure("peak_ratio", peak_ratio(outputs, operating, time))


def _dip(folder, args):
    time, (i1, i2, sn, injection, supply) = read_wrdata(folder / args.wave, 5)
    operating, iref = _operating_point(folder / args.op)
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{args.wave}: time is not increasing")
    outputs = (i1, i2)
    dips = supply_dips(supply)

    # END OF EACH RECOVERY WINDOW
    faults = []
    for dip in dips:
        where = f"{(time[dip.end] - time[dip.back]) * 1e6:.0f} us after the supply's return from {dip.level:.1f} V"
        faults += _window_end(where, dip.end, outputs, operating, sn, injection, iref, "not recovered")
    if faults:
        raise CheckFailed("; ".join(faults))

    # RECOVERY FROM EACH DIP
    recovery = {}
    peaks = []
    for dip in dips:
        window = slice(dip.back, dip.end + 1)
        since = time[window] - time[dip.back]
        try:
            recovery[dip.name] = max(settle_us(since, current[window], op) for current, op in zip(outputs, operating))
        except ValueError as error:
            raise ValueError(f"after the supply's return from {dip.level:.1f} V, {error}") from None
        peaks.append(peak_ratio([current[window] for current in outputs], operating))

    _figure("recovery_us", max(recovery.values()))
    for name, value in recovery.items():
        _figure(f"recovery_{name}_us", value)
    _figure("peak_ratio", max(peaks))


# POWER-DOWN CYCLES

@dataclass
class Phase:
    high: bool  # PD asserted
    start: int  # first sample of the phase
    end: int  # last sample of the phase


def pd_phases(time, pd):
    """The phases of the PD pin, split where it crosses half of its highest level."""
    time, pd = _series(time, pd)
    if np.any(np.diff(time) < 0):
        raise ValueError("time is not increasing")
    top = pd.max()
    if top <= 0:
        raise ValueError("PD never rises")
    high = pd > top / 2
    edges = list(np.flatnonzero(high[1:] != high[:-1]) + 1)
    starts = [0, *edges]
    ends = [*(index - 1 for index in edges), len(pd) - 1]
    return [Phase(bool(high[start]), int(start), int(end)) for start, end in zip(starts, ends)]


def pd_onset(pd, rise):
    """The last point before the rise of PD at index rise where PD is still under PD_QUIET of its top.

    The macro's PD buffer trips near a third of VDD, before PD crosses half of its top, so
    an entry is judged from here.
    """
    pd = np.asarray(pd, dtype=float)
    quiet = np.flatnonzero(pd[:rise] <= PD_QUIET * pd.max())
    if not len(quiet):
        raise ValueError("PD is never low before it rises")
    return int(quiet[-1])


def entry_us(time, outputs, operating, start, end, band=ENTRY_BAND):
    """Time from start until every output stays under band of its operating point, in us."""
    above = np.zeros(end + 1 - start, dtype=bool)
    for current, op in zip(outputs, operating):
        above |= np.abs(np.asarray(current[start:end + 1])) > band * op
    if above[-1]:
        raise CheckFailed(
            f"an output is still above {band:.0%} of its operating point {(time[end] - time[start]) * 1e6:.1f} us"
            " after PD rose"
        )
    found = np.flatnonzero(above)
    return (time[start + found[-1] + 1] - time[start]) * 1e6 if len(found) else 0.0


def glitch(current, old, new):
    """Largest excursion outside the span from the old to the new operating point, share of the new one."""
    current = np.asarray(current, dtype=float)
    low, high = min(old, new), max(old, new)
    return float(max(np.max(current - high), np.max(low - current), 0.0)) / new


def code_changes(time, pins):
    """Indices of the samples just after each pin crossing of half its full level, merged per change.

    Crossings closer than 1 us belong to one code change, because the pins of one write move
    within a few tens of nanoseconds of each other.
    """
    found = []
    for pin in pins:
        pin = np.asarray(pin, dtype=float)
        high = pin > pin.max() / 2
        found += list(np.flatnonzero(high[1:] != high[:-1]) + 1)
    changes = []
    for index in sorted(found):
        if not changes or time[index] - time[changes[-1]] > 1e-6:
            changes.append(int(index))
    return changes


def _code_step(folder, args):
    time, (i1, i2, *pins) = read_wrdata(folder / args.wave, 4)
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{args.wave}: time is not increasing")
    outputs = (i1, i2)
    codes = [args.start, *args.codes]
    operating = {}
    for code in codes:
        _, values = read_wrdata(folder / f"op{code:02d}.dat", 2, min_points=1)
        operating[code] = [float(value[0]) for value in values]
        if any(value <= 0 for value in operating[code]):
            raise ValueError(f"op{code:02d}.dat: an operating point is not positive")
    changes = code_changes(time, pins)
    if len(changes) != len(args.codes):
        raise ValueError(f"{len(changes)} code changes found on the pins, {len(args.codes)} expected")

    # STATE BEFORE EACH CHANGE
    ends = [*(index - 1 for index in changes), len(time) - 1]
    faults = []
    for code, end in zip(codes, ends):
        for name, current, op in zip(("i1", "i2"), outputs, operating[code]):
            if abs(current[end] - op) > HALF_LSB * op:
                faults.append(
                    f"{name} is {(current[end] - op) / op:+.2%} from its operating point at code {code}"
                    f" at {time[end] * 1e6:.0f} us, outside half an LSB: not settled"
                )
    if faults:
        raise CheckFailed("; ".join(faults))

    # SETTLING AFTER EACH CHANGE
    settle, peaks = {}, []
    for before, after, start, end in zip(codes, args.codes, changes, ends[1:]):
        window = slice(start, end + 1)
        since = time[window] - time[start]
        name = f"{before:02d}_{after:02d}"
        try:
            settle[name] = max(
                settle_us(since, current[window], op, HALF_LSB) for current, op in zip(outputs, operating[after])
            )
        except ValueError as error:
            raise ValueError(f"after the change from code {before} to {after}, {error}") from None
        peaks.append(max(
            glitch(current[window], old, op) for current, old, op in zip(outputs, operating[before], operating[after])
        ))

    _figure("settle_us", max(settle.values()))
    for name, value in settle.items():
        _figure(f"settle_{name}_us", value)
    _figure("glitch_pct", max(peaks) * 100)


def _wake(folder, args):
    time, (i1, i2, sn, injection, pd, supply) = read_wrdata(folder / args.wave, 6)
    operating, iref = _operating_point(folder / args.op)
    outputs = (i1, i2)
    phases = pd_phases(time, pd)
    wakes = [phase for phase in phases if not phase.high and phase.start > 0]
    if not wakes:
        raise ValueError("PD never falls")
    # The gaps of a burst are judged for their peaks only, and the wake-up after its last pulse
    # for its time too.
    judged = [phase for phase in wakes if time[phase.end] - time[phase.start] >= WAKE_WINDOW]
    if not judged:
        raise ValueError(f"no wake-up window of at least {WAKE_WINDOW * 1e6:.0f} us")

    # RUNNING BEFORE THE FIRST POWER-DOWN
    # A sequence that starts with the supply steady and PD low starts from the operating point,
    # and a half-started loop there would make every later figure meaningless.
    first = phases[0]
    steady = abs(supply[0] - np.max(supply)) <= SUPPLY_TOLERANCE * np.max(supply)
    if steady and not first.high:
        for index, when in ((first.start, "at the start"), (pd_onset(pd, first.end + 1), "before PD rose")):
            off = [
                f"{name} {(current[index] - op) / op:+.2%}"
                for name, current, op in zip(("i1", "i2"), outputs, operating)
                if abs(current[index] - op) > TIGHT_BAND * op
            ]
            if off:
                raise CheckFailed(
                    f"not running {when} with the supply steady: {' and '.join(off)} from the operating point"
                )

    # END OF EACH WAKE-UP
    faults = []
    for phase in judged:
        where = f"{(time[phase.end] - time[phase.start]) * 1e6:.0f} us after PD fell at {time[phase.start] * 1e6:.1f} us"
        faults += _window_end(where, phase.end, outputs, operating, sn, injection, iref, "not awake")
    if faults:
        raise CheckFailed("; ".join(faults))

    # WAKE-UPS
    settle, tight = [], []
    for phase in judged:
        window = slice(phase.start, phase.end + 1)
        since = time[window] - time[phase.start]
        try:
            settle.append(max(settle_us(since, current[window], op) for current, op in zip(outputs, operating)))
            tight.append(max(
                settle_us(since, current[window], op, TIGHT_BAND) for current, op in zip(outputs, operating)
            ))
        except ValueError as error:
            raise ValueError(f"after PD fell at {time[phase.start] * 1e6:.1f} us, {error}") from None
    peaks = [peak_ratio([current[phase.start:phase.end + 1] for current in outputs], operating) for phase in wakes]

    # ENTRIES
    # Every rise of PD after the start is judged for its peak. A power-down shorter than
    # ENTRY_HOLD is a pulse, and its outputs need not fall under 1% before PD falls again.
    # A rise of PD with the supply still ramping is a power-up with PD held high, not an entry.
    top = np.max(supply)
    rises = [
        phase for phase in phases
        if phase.high and phase.start > 0 and abs(supply[phase.start] - top) <= SUPPLY_TOLERANCE * top
    ]
    entry_peaks = [
        peak_ratio([current[pd_onset(pd, phase.start):phase.end + 1] for current in outputs], operating)
        for phase in rises
    ]
    entries = [
        entry_us(time, outputs, operating, phase.start, phase.end)
        for phase in rises
        if time[phase.end] - time[phase.start] >= ENTRY_HOLD
    ]

    _figure("wake_us", max(settle))
    _figure("wake_settled_us", max(tight))
    _figure("peak_ratio", max(peaks))
    if entry_peaks:
        _figure("entry_peak_ratio", max(entry_peaks))
    if entries:
        _figure("entry_us", max(entries))


def _trip(folder, args):
    pg, (output, pg_current, net, pullup) = read_wrdata(folder / args.file, 4, min_points=3)
    found = comparator_trip(pg, output, pg_current, net, pullup)
    _figure("trip_pct", found.trip * 100)
    _figure("hold_ratio", found.hold)


def _pins(folder, args):
    _, (level, idd, _, _) = read_wrdata(folder / "pins_all.dat", 4, min_points=3)
    low, peak, peak_level, high = pin_supply(level, idd)
    found = {}
    falls = []
    for bit in range(PIN_BITS):
        _, (level, i1, i2) = read_wrdata(folder / f"pins_{bit}.dat", 3, min_points=3)
        found[bit] = pin_levels(level, (i1, i2), bit)
        falls.append(pin_fall((i1, i2), bit))
    _figure("vil_v", min(vil for vil, _ in found.values()))
    _figure("vih_v", max(vih for _, vih in found.values()))
    _figure("fall_pct", max(falls) * 100)
    for bit, (vil, vih) in found.items():
        _figure(f"vil{bit}_v", vil)
        _figure(f"vih{bit}_v", vih)
    _figure("idd_peak_na", peak * 1e9)
    _figure("idd_peak_level_v", peak_level)
    _figure("idd_low_na", low * 1e9)
    _figure("idd_high_na", high * 1e9)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smidge.measure")
    parser.add_argument("--dir", help="folder of the files (default $SIGNOFF_DIR, else the current one)")
    kinds = parser.add_subparsers(dest="kind", required=True)
    kind = kinds.add_parser("tc", help="box TC of a temperature sweep of i1 i2")
    kind.add_argument("file")
    kind.set_defaults(run=_tc)
    kind = kinds.add_parser("line", help="line sensitivity of a supply sweep of i1 i2")
    kind.add_argument("file")
    kind.add_argument("--nominal", type=float, default=1.8, help="nominal supply in V")
    kind.set_defaults(run=_line)
    kind = kinds.add_parser("dac", help="range and steps of i1 i2 over codes 0 to 63")
    kind.add_argument("file")
    kind.set_defaults(run=_dac)
    kind = kinds.add_parser("settle", help="settling of i1 i2 after the supply ramp")
    kind.add_argument("wave", help="transient of i1 i2 v(sn) iinj")
    kind.add_argument("op", help="operating point of i1 i2 iref")
    kind.set_defaults(run=_settle)
    kind = kinds.add_parser("dip", help="recovery of i1 i2 after each supply dip")
    kind.add_argument("wave", help="transient of i1 i2 v(sn) iinj vdd")
    kind.add_argument("op", help="operating point of i1 i2 iref")
    kind.set_defaults(run=_dip)
    kind = kinds.add_parser("code_step", help="settling of i1 i2 within half an LSB after each code change")
    kind.add_argument("wave", help="transient of i1 i2 and two trim pins that together move at every change")
    kind.add_argument("--start", type=int, required=True, help="code at the start of the transient")
    kind.add_argument("--codes", type=int, nargs="+", required=True, help="code after each change, in order")
    kind.set_defaults(run=_code_step)
    kind = kinds.add_parser("wake", help="wake-up after each fall of PD and entry after each rise")
    kind.add_argument("wave", help="transient of i1 i2 v(sn) iinj v(pd)")
    kind.add_argument("op", help="operating point of i1 i2 iref with PD low")
    kind.set_defaults(run=_wake)
    kind = kinds.add_parser("trip", help="start-up comparator's trip and hold ratio from an open-loop PG sweep")
    kind.add_argument("file", help="sweep of iout, the current of the PG source, the net into D and the pull-up")
    kind.set_defaults(run=_trip)
    kind = kinds.add_parser("pins", help="VIL, VIH and supply current of the trim pins from pins_*.dat")
    kind.set_defaults(run=_pins)
    args = parser.parse_args(argv)

    folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or ".")
    try:
        args.run(folder, args)
    except (ValueError, CheckFailed) as error:
        print(f"{args.kind}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
