import tomllib

import pytest

from smidge import crossings
from smidge.crossings import (
    CONFIG, DIP_SAMPLES, FIGURES, LONG_BENCHES, SAMPLED_ROW, Crossing, Result, Row, Sample, cell, config_text, parse_output,
    render, result_of, rows_of, spec_rows,
    sample_results, samples_config_text, samples_lines, unmeasured,
)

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
    assert ("The startup, restart, restart_leak, dip, code_step, dac, compliance, line, temp, wake and powerdown"
            " benches run") in text


def test_wake_rows_and_figures():
    assert {"wake.wake_us", "wake.peak_ratio", "wake.entry_us", "wake.entry_peak_ratio", "powerdown.idd_na",
            "powerdown.iout_pa"} <= set(FIGURES)
    rows = rows_of(FIGURES, spec_rows(CONFIG))
    assert [rows[figure].name for figure in ("wake.wake_us", "wake.entry_peak_ratio", "powerdown.iout_pa")] == [
        "wake", "pd_entry_peak", "pd_output"]
    # the longest bench starts first
    assert LONG_BENCHES[0] == "wake"


def test_voided_run_is_a_miss():
    text = ("row wake, not measured: ngspice failed at ss_0C_1v62: Error: not the running state, which holds SN"
            " under 0.1 V and both outputs within 30 to 300 nA\n")
    result = parse_output(text, 1)["wake"]
    assert result.status == "none" and "not the running state" in result.reason
    assert cell(result) == "no value (miss)"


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


# DIP BENCH OVER MISMATCH SAMPLES

DIP_ROW = Row("dip_recovery", "dip.recovery_us", "us", max=2000)


def test_samples_configuration():
    config = tomllib.loads(samples_config_text(DIP_ROW))
    assert config["include"] == "signoff/smidge_bias.toml"
    [row] = config["spec"]
    assert row["name"] == SAMPLED_ROW and row["figure"] == "dip.recovery_us"
    assert (row["max"], row["samples"], row["stretch"]) == (2000, DIP_SAMPLES, True)
    assert row["corners"] == ["slow_cold", "fast_hot"]


def sampled_run(folder, corner, recoveries):
    """values.csv and post logs as signoff sim writes them for a sampled dip run."""
    (folder / "spec" / "dip").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist", f"dip_recovery,{corner},1467.1,us,schematic"]
    for sample, dips in recoveries.items():
        rows.append(f"{SAMPLED_ROW},{corner} sample {sample},{max(dips):.4f},us,schematic")
        run = folder / "spec" / "dip" / f"{corner}_sample_{sample}"
        run.mkdir()
        (run / "post.log").write_text(f"recovery_us = {max(dips):.4f}\n" + "".join(
            f"recovery_{level}_us = {value:.4f}\n" for level, value in zip(("08", "09", "10"), dips)) + "peak_ratio = 1.2\n")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def test_sample_results_and_section(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    sampled_run(tmp_path / "cold", "slow_cold", {1: (70.0, 390.0, 620.0), 2: (80.0, 1250.0, 400.0), 3: (60.0, 300.0, 900.0)})
    sampled_run(tmp_path / "hot", "fast_hot", {37: (650.0, 1080.0, 540.0), 38: (1679.0, 900.0, 500.0)})
    found = {"slow_cold": sample_results("cold", "slow_cold"), "fast_hot": sample_results("hot", "fast_hot")}
    assert found["slow_cold"][2] == Sample(1250.0, {"08": 80.0, "09": 1250.0, "10": 400.0})

    lines = samples_lines(found, DIP_ROW, ["smidge_core", "smidge_startup"], {"slow_cold": "3 of 40 runs gave no value"})
    text = "\n".join(lines)
    assert "| slow_cold | 3 of 40 | 1250 us (sample 2, 0.9 V) | 900 us | 80 us (sample 2) | 1250 us (sample 2) | 900 us (sample 3) |" in text
    assert "| fast_hot | 2 of 40 | 1679 us (sample 38, 0.8 V) | 1380 us |" in text
    assert "No sample passes 2000 us." in text
    assert "At slow_cold, 37 samples gave no value: 3 of 40 runs gave no value" in text


def test_samples_over_the_limit_are_named():
    found = {"slow_cold": {5: Sample(2100.0, {"08": 100.0, "09": 200.0, "10": 2100.0})}, "fast_hot": {}}
    text = "\n".join(samples_lines(found, DIP_ROW, ["smidge_core"], {}))
    assert "Over the limit: slow_cold sample 5 (2100 us)." in text
    assert "| fast_hot | 0 of 40 | no value |" in text


def test_unmeasured_reason():
    text = (f"row dip_recovery, met on the schematic: 1467 us (at most 2000) at slow_cold\n"
            f"row {SAMPLED_ROW}, not measured: 1 of 40 runs gave no value: at slow_cold sample 9, not recovered\n")
    assert unmeasured(text) == "1 of 40 runs gave no value: at slow_cold sample 9, not recovered"
    assert unmeasured("Traceback\nKeyError: 'x'\n") == "KeyError: 'x'"


def test_render_appends_the_samples():
    found = {"slow_cold": {1: Sample(620.0, {"08": 70.0, "09": 390.0, "10": 620.0})}, "fast_hot": {}}
    text = render([], {}, {}, (found, DIP_ROW, ["smidge_core"], {}))
    assert "## Supply dips over mismatch samples" in text
    assert "mismatch samples. Do not edit." in text.splitlines()[0]
