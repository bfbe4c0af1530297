from pathlib import Path

import numpy as np
import pytest

from smidge.datasheet import (dip_rows, join, load_results, overshoot, pin_place_rows, pin_rows, read_bench_figures,
                              read_lef_pins, read_report,
                              read_values, read_yield, results_section, sim_command, simulated_text, source_of,
                              source_text, without_jobs, yield_lines)

CASES = Path(__file__).resolve().parent / "cases"

CONFIG = {
    "spec": [
        {"name": "tc", "figure": "temp.tc_ppm", "max": 200, "unit": "ppm/C",
         "about": "Box-method temperature coefficient, 0 to 70 C at 1.8 V (extracted)"},
        {"name": "trim_range_down", "figure": "dac.range_down_pct", "min": 35, "unit": "%", "about": "Trim range below nominal (schematic)"},
        {"name": "startup_settled", "figure": "startup.settle_1pct_us", "max": 1000, "unit": "us", "stretch": True,
         "about": "Both outputs within 1% of their operating point"},
    ],
    "cell": [],
    "cells": [],
    "corner": [
        {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
        {"name": "slow_cold", "process": "ss", "vdd": 1.62, "temp": 0},
        {"name": "fast_hot", "process": "ff", "vdd": 1.98, "temp": 70},
    ],
}


# SIGNOFF OUTPUT

def test_reads_values():
    values = read_values(CASES / "datasheet_values.csv")
    assert [value.row for value in values[:3]] == ["tc"] * 3
    assert values[2].where == "fast_hot vdd=1.8"
    assert values[2].value == 96.6681
    assert values[-1].unit == "us"


@pytest.mark.parametrize("name", ["missing.csv", "datasheet_values_header.csv", "datasheet_values_letter.csv",
                                  "datasheet_values_short.csv", "datasheet_values_empty.csv",
                                  "datasheet_values_nan.csv"])
def test_garbled_values_fail(name):
    with pytest.raises(ValueError):
        read_values(CASES / name)


def test_reads_report():
    report = read_report(CASES / "datasheet_report.json")
    assert report["verdict"] == "OPEN"
    assert report["figures"]["spec.tc"] == 96.6681


@pytest.mark.parametrize("name", ["missing.json", "datasheet_report_partial.json", "datasheet_report_cut.json",
                                  "datasheet_report_no_spec.json", "datasheet_report_verdict.json"])
def test_garbled_or_partial_report_fails(name):
    with pytest.raises(ValueError):
        read_report(CASES / name)


def test_missing_run_fails_and_names_the_flag():
    with pytest.raises(ValueError, match="--no-results"):
        load_results(CONFIG, CASES / "no_signoff_run")


def test_results_table():
    report = read_report(CASES / "datasheet_report.json")
    table, netlists = results_section(CONFIG, report, read_values(CASES / "datasheet_values.csv"))
    rows = {line.split(" | ")[0].strip("| "): line.split(" | ") for line in table[2:]}
    assert netlists == ["schematic"]
    assert rows["tc"][3:7] == ["96.67 ppm/C", "fast_hot vdd=1.8", "74.64 to 96.67 ppm/C", "transistors"]
    assert rows["trim_range_down"][3:7] == ["39.85%", "slow_cold temp=0", "39.85 to 39.86%", "transistors"]
    assert rows["startup_settled"][6] == "transistors"
    assert rows["startup_settled"][7].startswith("missed, stretch")


def test_row_without_report_item_fails():
    config = {**CONFIG, "spec": CONFIG["spec"] + [{"name": "line", "figure": "line.ls_pct_per_v", "max": 4, "unit": "%/V", "about": "Line"}]}
    report = read_report(CASES / "datasheet_report.json")
    with pytest.raises(ValueError, match="line"):
        results_section(config, report, read_values(CASES / "datasheet_values.csv"))


def test_source_tag():
    assert source_of("Trim range below nominal (schematic)") == ("Trim range below nominal", "schematic")
    assert source_of("Model against transistors (model)") == ("Model against transistors", "model")
    assert source_of("Whole macro (extracted) in one transient") == ("Whole macro (extracted) in one transient", None)


def test_reads_bench_figures():
    assert read_bench_figures(CASES / "datasheet_model.log")["vtrip_v"] == 0.6083


@pytest.mark.parametrize("name", ["missing.log", "datasheet_model_letter.log", "datasheet_model_prose.log"])
def test_garbled_bench_figures_fail(name):
    with pytest.raises(ValueError):
        read_bench_figures(CASES / name)


# TRIM YIELD

def test_reads_yield():
    histograms = read_yield(CASES / "datasheet_yield.csv")
    assert list(histograms) == ["tt", "fast_hot"]
    edges, parts = histograms["tt"]
    assert list(edges) == [-1.0, -0.5, 0.0, 0.5, 1.0]
    assert list(parts) == [3, 0, 12, 5]
    assert histograms["fast_hot"][1].sum() == 8


@pytest.mark.parametrize("name", ["missing.csv", "datasheet_yield_gap.csv", "datasheet_yield_letter.csv",
                                  "datasheet_yield_negative.csv", "datasheet_yield_header.csv",
                                  "datasheet_yield_no_parts.csv", "datasheet_yield_reversed.csv", "empty.dat"])
def test_garbled_yield_fails(name):
    with pytest.raises(ValueError):
        read_yield(CASES / name)


def test_missing_yield_draws_nothing():
    text = "\n".join(yield_lines(None, {}))
    assert "has not been run" in text
    assert "![" not in text


# START-UP

def kick(final=100e-9, ratio=60.0, dip=0.0):
    """A start-up with a known peak of ratio times final at 100 us and a reverse dip at 80 us."""
    steps = np.arange(3001)
    time = steps * 1e-6
    current = np.where(steps < 100, 1e-12, final * (1 + (ratio - 1) * np.exp(-(steps - 100) * 1e-6 / 0.45e-3)))
    current[80] = -dip
    return time, current


def test_overshoot_known_peak():
    time, current = kick()
    found = overshoot(time, current, 100e-9)
    assert found.ratio == pytest.approx(60.0)
    assert found.peak == pytest.approx(6e-6)
    assert found.peak_time == pytest.approx(100e-6)
    assert found.end_ratio == pytest.approx(1 + 59 * np.exp(-2.9 / 0.45), rel=1e-9)


def test_overshoot_takes_the_peak_not_the_largest_magnitude():
    time, current = kick(dip=8e-6)
    found = overshoot(time, current, 100e-9)
    assert found.ratio == pytest.approx(60.0)
    assert found.lowest == pytest.approx(-8e-6)


@pytest.mark.parametrize("final", [0.0, -100e-9, float("nan")])
def test_overshoot_rejects_bad_final(final):
    time, current = kick()
    with pytest.raises(ValueError):
        overshoot(time, current, final)


def test_overshoot_rejects_reversed_time():
    time, current = kick()
    with pytest.raises(ValueError):
        overshoot(time[::-1], current, 100e-9)


@pytest.mark.parametrize("note, status", [
    ("stretch row startup_settled, missed on the schematic: 2699.777 us (at most 1000) at slow_cold", "missed"),
    ("stretch row startup_settled, missed: 2430.55 us (at most 1000) at tt; 3 values from 2331.2 to 2430.6", "missed"),
    ("stretch row startup_settled, met: 930.1 us (at most 1000) at tt", "met"),
])
def test_stretch_row_read_from_its_note(note, status):
    report = read_report(CASES / "datasheet_report.json")
    spec = report["checks"]["spec"]
    spec["items"] = [item for item in spec["items"] if item["name"] != "startup_settled"]
    spec["notes"] = [note]
    table, _ = results_section(CONFIG, report, read_values(CASES / "datasheet_values.csv"))
    rows = {line.split(" | ")[0].strip("| "): line.split(" | ") for line in table[2:]}
    assert rows["startup_settled"][7].startswith(f"{status}, stretch")


def test_every_block_drawn_names_no_schematic():
    drawn = ["smidge_core", "smidge_startup", "smidge_dac", "smidge_sink"]
    text = source_text(drawn, [])
    assert "all 4 blocks" in text and "schematic" not in text
    assert "schematic" not in simulated_text(drawn, [])


def test_undrawn_block_named_with_its_wire_loads():
    text = source_text(["smidge_core"], ["smidge_dac"])
    assert "smidge_core simulated from its extracted layout and smidge_dac from its schematic" in text
    assert text.endswith("met with smidge_dac not yet drawn.")


def test_join_of_nothing_fails():
    assert join(["a", "b", "c"]) == "a, b and c"
    with pytest.raises(ValueError):
        join([])


# PINS AND DIPS

PINS = {
    "tt": {"vil_v": 0.6067, "vih_v": 0.6094, "fall_pct": 15.4731, "idd_low_na": 479.24, "idd_peak_na": 1037.0, "idd_peak_level_v": 0.6093,
           "idd_high_na": 563.52},
    "slow_cold": {"vil_v": 0.5549, "vih_v": 0.558, "fall_pct": 0.5763, "idd_low_na": 460.23, "idd_peak_na": 599.02,
                  "idd_peak_level_v": 0.5581, "idd_high_na": 541.4},
    "fast_hot": {"vil_v": 0.6384, "vih_v": 0.6415, "fall_pct": 25.02, "idd_low_na": 508.25, "idd_peak_na": 2183.8,
                 "idd_peak_level_v": 0.6405, "idd_high_na": 596.44, "vil0_v": 0.6386},
}


def test_pin_table():
    rows = pin_rows(CONFIG, PINS)
    assert len(rows) == 3
    assert rows[0] == ("| tt (tt, 1.8 V, 27 C) | 0.6067 V | 0.6094 V | 15.5% | 479.2 nA | 1037 nA at 0.6093 V"
                       " | 563.5 nA |")
    assert rows[2].startswith("| fast_hot (ff, 1.98 V, 70 C) | 0.6384 V | 0.6415 V |")


@pytest.mark.parametrize("corner, name", [("slow_cold", "vih_v"), ("fast_hot", "idd_peak_level_v"), ("tt", "fall_pct")])
def test_pin_table_needs_every_figure(corner, name):
    figures = {place: dict(found) for place, found in PINS.items()}
    del figures[corner][name]
    with pytest.raises(ValueError, match=f"no {name} at {corner}"):
        pin_rows(CONFIG, figures)


def test_dip_table():
    figures = {"tt": {"recovery_08_us": 498.11, "recovery_09_us": 605.31, "recovery_10_us": 922.96, "peak_ratio": 1.5991},
               "slow_cold": {"recovery_08_us": 70.43, "recovery_09_us": 389.52, "recovery_10_us": 1489.6,
                             "peak_ratio": 1.8585},
               "fast_hot": {"recovery_08_us": 654.47, "recovery_09_us": 1099.7, "recovery_10_us": 554.14,
                            "peak_ratio": 1.4105}}
    lines = dip_rows(CONFIG, figures, {"tt": 922.96, "slow_cold": 1489.6, "fast_hot": 1099.7})
    assert lines[0].startswith("| | tt (tt, 1.8 V, 27 C) | slow_cold")
    assert lines[4] == "| Recovery after the dip to 1.0 V | 923 us | 1490 us | 554.1 us |"
    assert lines[5] == "| Slowest, row dip_recovery | 923 us | 1490 us | 1100 us |"
    assert lines[6] == "| Largest output over its operating point after a supply return | 1.60 | 1.86 | 1.41 |"
    del figures["fast_hot"]["recovery_10_us"]
    with pytest.raises(ValueError, match="recovery_10_us at fast_hot"):
        dip_rows(CONFIG, figures, {})


def test_recorded_run_may_differ_in_cores_only():
    benches = ["temp", "pins"]
    assert without_jobs(sim_command(benches, 2)) == without_jobs(sim_command(benches))
    assert without_jobs(sim_command(["temp"], 2)) != without_jobs(sim_command(benches))
    assert "-j" not in without_jobs(sim_command(benches, 2))


# THE MACRO'S PINS, FROM ITS LEF

def test_lef_pins_give_size_metal_edges_and_rectangles():
    size, pins = read_lef_pins(CASES / "datasheet_macro.lef")
    assert size == (10.0, 20.0)
    assert pins == {"VDD": [("met2", 8.0, 0.0, 9.0, 20.0)], "IOUT1": [("met3", 9.0, 5.0, 10.0, 5.5)]}
    assert pin_place_rows(size, pins) == ["| VDD | top and bottom | met2 | 8.00 to 9.00 | 0.00 to 20.00 |",
                                          "| IOUT1 | right | met3 | 9.00 to 10.00 | 5.00 to 5.50 |"]


def test_a_pin_inside_the_macro_fails():
    size, pins = read_lef_pins(CASES / "datasheet_macro_inner_pin.lef")
    with pytest.raises(ValueError, match="reaches no edge"):
        pin_place_rows(size, pins)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(ValueError, match="make layout writes it"):
        read_lef_pins(tmp_path / "smidge_bias.lef")


@pytest.mark.parametrize(
    "code, output, accepted",
    [
        (0, "row wake, met: 1\nNot a sign-off. Configured netlists\n", True),
        (1, "row pd_entry_peak, missed: 33 (at most 1.1)\nNot a sign-off. Configured netlists\n", True),
        (1, "row wake, not measured: 1 of 6 runs gave no value\nNot a sign-off. Configured netlists\n", False),
        (1, "Traceback (most recent call last)\n", False),
        (2, "Not a sign-off. Configured netlists\n", False),
    ],
)
def test_simulate_accepts_a_missed_row_only(tmp_path, monkeypatch, code, output, accepted):
    import subprocess
    from smidge import datasheet

    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    monkeypatch.setattr(subprocess, "run", lambda *args, **kwargs: subprocess.CompletedProcess(args, code, output, ""))
    if accepted:
        datasheet.simulate(["wake"])
        assert (tmp_path / datasheet.SIM_RECORD).is_file()
    else:
        with pytest.raises(ValueError, match="exited with"):
            datasheet.simulate(["wake"])
