import tomllib

import pytest

from smidge import crossings
from smidge.crossings import Crossing, Result, Row, cell, config_text, parse_output, render, result_of, rows_of

MET = """\
startup ss_0C_1v62 temp=0.0 vdd=1.62: settle_us=1347.2, settle_1pct_us=2243.1
row startup, met on the schematic: 1347.2 us (at most 2000) at ss_0C_1v62 temp=0.0 vdd=1.62
row startup_settled, missed on the schematic: 2243.1 us (at most 1000) at ss_0C_1v62 temp=0.0 vdd=1.62
Not a sign-off. Schematic of smidge_core; runs in build/crossings/runs/ss_0C_1v62/startup/spec
"""

NOT_MEASURED = """\
startup fs_70C_1v98 temp=70.0 vdd=1.98: the post of bench startup exited with 1: settle: SN ends at 0.5 V, above 0.1 V
row startup, not measured: 1 of 1 runs gave no value: at fs_70C_1v98, the post of bench startup exited with 1: settle: SN ends at 0.5 V, above 0.1 V
row startup_settled, not measured: 1 of 1 runs gave no value: at fs_70C_1v98, the post of bench startup exited with 1: settle: SN ends at 0.5 V, above 0.1 V
Not a sign-off. Schematic of smidge_core; runs in build/crossings/runs/fs_70C_1v98/startup/spec
"""

ROWS = {
    "startup.settle_us": Row("startup", "startup.settle_us", "us", max=2000),
    "startup.settle_1pct_us": Row("startup_settled", "startup.settle_1pct_us", "us", max=1000, stretch=True),
}


# CROSSINGS

def test_sixteen_crossings():
    points = crossings.crossings()
    assert len(points) == 16
    assert len(set(points)) == 16
    assert {point.process for point in points} == {"ss", "ff", "sf", "fs"}
    assert {point.temp for point in points} == {0, 70}
    assert {point.vdd for point in points} == {1.62, 1.98}


@pytest.mark.parametrize("point, name", [
    (Crossing("ss", 0, 1.62), "ss_0C_1v62"),
    (Crossing("fs", 70, 1.98), "fs_70C_1v98"),
    (Crossing("sf", 70.0, 1.62), "sf_70C_1v62"),
])
def test_corner_names(point, name):
    assert point.name == name


def test_configuration_names_each_crossing_once():
    points = crossings.crossings()
    config = tomllib.loads(config_text(points))
    assert config["include"] == "signoff/smidge_bias.toml"
    assert [corner["name"] for corner in config["corner"]] == [point.name for point in points]
    assert config["corner"][0] == {"name": "ss_0C_1v62", "process": "ss", "vdd": 1.62, "temp": 0}


def test_every_figure_has_one_row():
    rows = rows_of(crossings.FIGURES, crossings.spec_rows(crossings.CONFIG))
    assert rows["restart.settle_us"].name == "restart"
    assert rows["startup.settle_1pct_us"].stretch
    assert rows["dac.range_down_pct"].min is not None
    assert rows["dip.recovery_us"].name == "dip_recovery"
    assert not rows["dip.recovery_us"].stretch
    assert rows["startup.peak_ratio"].name == "startup_peak"
    assert rows["startup.peak_ratio"].stretch


def test_every_figure_comes_from_a_listed_bench():
    assert {figure.split(".")[0] for figure in crossings.FIGURES} == set(crossings.BENCHES)


# OUTPUT AND TABLE

def test_met_and_missed_rows():
    printed = parse_output(MET, 0)
    assert printed["startup"] == Result("met", 1347.2, "at most 2000")
    assert cell(printed["startup"]) == "1347"
    assert cell(printed["startup_settled"]) == "2243 (over 1000)"


def test_unitless_row():
    row = Row("startup_peak", "startup.peak_ratio", "", max=2, stretch=True)
    assert row.limit == "at most 2 (stretch)"
    printed = parse_output("row startup_peak, missed on the schematic: 74.5774 (at most 2) at tt\n", 0)
    assert cell(printed["startup_peak"]) == "74.58 (over 2)"
    text = render([Crossing("ss", 0, 1.62)], {row.figure: row}, {("ss_0C_1v62", row.figure): printed["startup_peak"]})
    assert "| Crossing | startup peak_ratio, at most 2 (stretch) |" in text
    assert "ss_0C_1v62 is the worst crossing for startup peak_ratio (74.58)." in text


def test_text_names_every_bench():
    text = render([], {}, {})
    assert "The startup, restart, restart_leak, dip, code_step, dac, compliance, line and temp benches run" in text


def test_under_a_minimum():
    assert cell(Result("missed", 30.21, "at least 35")) == "30.21 (under 35)"


def test_not_measured_is_a_listed_miss():
    printed = parse_output(NOT_MEASURED, 1)
    results = {}
    for figure, row in ROWS.items():
        results["fs_70C_1v98", figure] = result_of(printed, row, NOT_MEASURED, 1)
    assert results["fs_70C_1v98", "startup.settle_us"].status == "none"
    assert "SN ends at 0.5 V" in results["fs_70C_1v98", "startup.settle_us"].reason

    text = render([Crossing("fs", 70, 1.98)], ROWS, results)
    assert "| fs_70C_1v98 | no value (miss) | no value (miss) |" in text
    assert "## Runs without a value" in text
    assert "| fs_70C_1v98 | startup settle_us | 1 of 1 runs gave no value" in text
    assert "No crossing gave a value for startup settle_us and startup settle_1pct_us." in text


@pytest.mark.parametrize("text, code", [
    ("", 1),
    ("SIGNOFF ERROR: there is no corner ss_0C_1v62\n", 2),
    ("Traceback (most recent call last):\nKeyError: 'x'\n", 1),
    ("startup: half a line", 0),
])
def test_no_row_line_is_a_miss(text, code):
    row = ROWS["startup.settle_us"]
    result = result_of(parse_output(text, code), row, text, code)
    assert result.status == "none"
    assert result.value is None
    assert "printed no row startup" in result.reason
    assert cell(result) == "no value (miss)"


def test_met_rows_with_a_failed_exit_are_misses():
    result = parse_output(MET.replace("missed on", "met on"), 3)["startup"]
    assert result.status == "none"
    assert "exited with 3" in result.reason


def test_worst_crossing_paragraph():
    points = [Crossing("ss", 0, 1.62), Crossing("ff", 70, 1.98)]
    results = {
        ("ss_0C_1v62", "startup.settle_us"): Result("met", 1347.0, "at most 2000"),
        ("ff_70C_1v98", "startup.settle_us"): Result("met", 1105.0, "at most 2000"),
        ("ss_0C_1v62", "startup.settle_1pct_us"): Result("missed", 2243.0, "at most 1000"),
        ("ff_70C_1v98", "startup.settle_1pct_us"): Result("none", reason="timed out"),
    }
    text = render(points, ROWS, results)
    assert text.splitlines()[0].startswith("Generated by smidge/crossings.py (`make crossings`")
    assert "on the schematic without mismatch" in text.splitlines()[0]
    assert "ss_0C_1v62 is the worst crossing for startup settle_us (1347 us) and startup settle_1pct_us (2243 us)." in text
    assert "| ff_70C_1v98 | 1105 | no value (miss) |" in text
