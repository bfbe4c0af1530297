import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from smidge.spice import SpiceError
from smidge.trim import Condition, estimate_code, header_lines, search, trim_transistors, validate, worst_error

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "standin_bias.spice"


def ideal_dac(i_mid):
    return lambda code: i_mid * (48 + code) / 80


# MEASUREMENT CHECKS

@pytest.mark.parametrize(
    "measurement", [None, "100e-9", b"1e-7", [100e-9], True, math.nan, -100e-9, 0, 5e-9, 2e-6, 1, math.inf]
)
def test_validate_rejects(measurement):
    with pytest.raises(ValueError):
        validate(measurement)


def test_validate_names_the_value():
    with pytest.raises(ValueError, match="2e-06"):
        validate(2e-6)
    with pytest.raises(ValueError, match="IOUT1"):
        validate(None, "IOUT1")


@pytest.mark.parametrize("measurement", [10e-9, 100e-9, 1e-6])
def test_validate_accepts(measurement):
    assert validate(measurement) == measurement


# ESTIMATE AND SEARCH

@pytest.mark.parametrize(
    "i_mid, code, clamped",
    [(110e-9, 25, False), (100e-9, 32, False), (80e-9, 52, False), (71e-9, 63, True), (173e-9, 0, True)],
)
def test_estimate(i_mid, code, clamped):
    assert estimate_code(i_mid) == (code, clamped)


def test_estimate_rejects_garbled_current():
    for measurement in (None, "110n", math.nan, -110e-9):
        with pytest.raises(ValueError):
            estimate_code(measurement)


def test_search_keeps_estimate_at_110_na():
    result = search(ideal_dac(110e-9), 25)
    assert result.code == 25
    assert not result.at_limit
    assert [code for code, _ in result.steps] == [25, 24]
    assert result.current == pytest.approx(110e-9 * 73 / 80)


@pytest.mark.parametrize("start", [18, 31])
def test_search_walks_to_best_code(start):
    result = search(ideal_dac(110e-9), start)
    assert result.code == 25
    assert not result.at_limit


def test_search_picks_nearer_neighbour():
    # 106 nA: code 27 gives 99.375 nA and code 28 gives 100.7 nA
    assert search(ideal_dac(106e-9), 27).code == 27
    assert search(ideal_dac(106e-9), 28).code == 27


def test_low_current_ends_at_top_limit():
    code, clamped = estimate_code(71e-9)
    result = search(ideal_dac(71e-9), code)
    assert (code, clamped) == (63, True)
    assert result.code == 63
    assert result.at_limit
    assert result.current == pytest.approx(71e-9 * 111 / 80)


def test_high_current_ends_at_bottom_limit():
    code, clamped = estimate_code(173e-9)
    result = search(ideal_dac(173e-9), code)
    assert (code, clamped) == (0, True)
    assert result.code == 0
    assert result.at_limit


def test_search_rejects_garbled_measurement():
    with pytest.raises(ValueError):
        search(lambda code: math.nan, 25)
    with pytest.raises(ValueError):
        search(lambda code: None if code == 24 else 100.5e-9, 25)
    with pytest.raises(ValueError):
        search(ideal_dac(110e-9), 64)


# WORST ERROR

HOT = Condition(70, 1.98)
COLD = Condition(0, 1.62)


@pytest.mark.parametrize(
    "records, magnitude, signed, place",
    [
        ([(COLD, "IOUT1", 97e-9), (HOT, "IOUT2", 104e-9)], 4, 4, (HOT, "IOUT2")),
        ([(HOT, "IOUT2", 104e-9), (COLD, "IOUT1", 97e-9)], 4, 4, (HOT, "IOUT2")),
        ([(COLD, "IOUT1", 103e-9), (HOT, "IOUT2", 96e-9)], 4, -4, (HOT, "IOUT2")),
        ([(HOT, "IOUT2", 96e-9), (COLD, "IOUT1", 103e-9)], 4, -4, (HOT, "IOUT2")),
    ],
)
def test_worst_error(records, magnitude, signed, place):
    result = worst_error(records)
    assert result[0] == pytest.approx(magnitude)
    assert result[1] == pytest.approx(signed)
    assert result[2] == place


def test_worst_error_rejects_garbled_record():
    with pytest.raises(ValueError):
        worst_error([])
    with pytest.raises(ValueError):
        worst_error([(COLD, "IOUT1", 100e-9), (HOT, "IOUT2", "n/a")])


# TRIM ON THE SIMULATOR

def trim_stand_in(tmp_path, i_mid):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(header_lines("tt", None, os.environ["PDK_ROOT"]) + [f".param imid={i_mid}"]) + "\n")
    with open(tmp_path / "trim.log", "w") as log:
        return trim_transistors([header, STAND_IN], log)


def stand_in_current(i_mid, code, output, condition):
    slope = 1e-4 if output == "IOUT1" else -2e-4
    return (
        i_mid * (48 + code) / 80 * (1 + slope * (condition.temp - 27)) * (1 + 0.01 * (condition.vdd - 1.8))
    )


def test_trim_stand_in_positive_worst(tmp_path):
    result = trim_stand_in(tmp_path, 110e-9)
    assert result.code == 25
    assert not result.at_limit
    assert len(result.conditions) == 18
    place = Condition(0, 1.98)
    assert result.place == (place, "IOUT2")
    expected = (stand_in_current(110e-9, 25, "IOUT2", place) - 100e-9) / 100e-9 * 100
    assert result.error_signed_pct == pytest.approx(expected, abs=0.01)
    assert result.error_pct == pytest.approx(abs(expected), abs=0.01)
    for condition, output, current in result.conditions:
        assert current == pytest.approx(stand_in_current(110e-9, 25, output, condition), rel=1e-4)


def test_trim_stand_in_negative_worst(tmp_path):
    result = trim_stand_in(tmp_path, 106e-9)
    place = Condition(70, 1.62)
    expected = (stand_in_current(106e-9, 27, "IOUT2", place) - 100e-9) / 100e-9 * 100
    assert result.code == 27
    assert result.place == (place, "IOUT2")
    assert result.error_signed_pct == pytest.approx(expected, abs=0.01)
    assert result.error_pct == pytest.approx(-expected, abs=0.01)
    assert expected < -1


def test_trim_stand_in_at_limits(tmp_path):
    low = trim_stand_in(tmp_path, 71e-9)
    assert (low.code, low.at_limit, low.clamped) == (63, True, True)
    assert "range limit" in low.report()
    high = trim_stand_in(tmp_path, 173e-9)
    assert (high.code, high.at_limit, high.clamped) == (0, True, True)


def test_trim_stand_in_zero_state_fails(tmp_path):
    with pytest.raises(SpiceError, match="not the running state at code 32, 27 C 1.80 V: SN is 1.8 V.*IOUT1 is 5 nA, outside 30 to 300 nA"):
        trim_stand_in(tmp_path, 5e-9)


def test_trim_needs_its_files(tmp_path):
    with open(tmp_path / "trim.log", "w") as log:
        with pytest.raises(OSError):
            trim_transistors([tmp_path / "missing.spice", STAND_IN], log)


def test_bench_fails_without_inputs(tmp_path):
    environment = dict(os.environ)
    environment.update(
        SIGNOFF_HEADER=str(tmp_path / "missing.spice"),
        SIGNOFF_NETLIST=str(tmp_path / "missing.spice"),
        SIGNOFF_DIR=str(tmp_path),
    )
    completed = subprocess.run(
        [sys.executable, "bench/trim.py"], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    assert completed.returncode != 0
    assert "=" not in completed.stdout


# WHOLE-MACRO BENCH

class RecordingSpice:
    def __init__(self):
        self.commands = []

    def temperature(self, celsius):
        self.commands.append(f"option temp={celsius!r}")

    def alter(self, source, value):
        self.commands.append(f"alter {source} dc={value!r}")

    def command(self, text):
        self.commands.append(text)


def test_chip_bench_holds_its_waveforms_at_the_dc_levels():
    # a transient operating point would take the ramp's 0 V at time 0
    sys.path.insert(0, str(ROOT / "bench"))
    try:
        import chip
    finally:
        sys.path.remove(str(ROOT / "bench"))
    bench = object.__new__(chip.ChipBench)
    bench.spice, bench.code, bench.condition = RecordingSpice(), None, None
    bench.set(5, Condition(70, 1.62))
    assert "alter @VDD[pwl] = [ 0 1.62 1 1.62 ]" in bench.spice.commands
    for bit, level in enumerate((1.62, 0, 1.62, 0, 0, 0)):
        assert f"alter @VT{bit}[pwl] = [ 0 {level!r} 1 {level!r} ]" in bench.spice.commands
