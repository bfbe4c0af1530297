import csv
import math

import numpy as np
import pytest

from smidge import gmid
from smidge.gmid import LENGTHS, POINTS, VGS_STEP, TableError, at_density, curve_of, probe, sweep


def exponential_sweep(device, slope=25.0, start=1e-12):
    """ID rising e-fold every 1/slope volts, with gm/ID exactly slope."""
    gate = np.arange(POINTS) * VGS_STEP
    drain = start * np.exp(slope * gate)
    return {
        "v(g)": gate,
        probe(device, "id"): drain,
        probe(device, "gm"): slope * drain,
        probe(device, "gds"): drain / 100,
        probe(device, "vdsat"): np.full(POINTS, 0.05),
    }


# DENSITY LOOK-UP

def test_density_on_a_known_curve():
    curve = curve_of("known", "nfet_01v8", 1, exponential_sweep("nfet_01v8"))
    for density in (1e-9, 1e-8, 1e-7):
        vgs, gm_over_id = at_density(curve, density)
        assert float(vgs) == pytest.approx(math.log(density / 1e-12) / 25, abs=5e-4)
        assert gm_over_id == "25.0"


def test_density_below_zero_and_out_of_reach():
    curve = curve_of("known", "nfet_01v8", 1, exponential_sweep("nfet_01v8", start=1e-6))
    assert at_density(curve, 1e-7) == ("below 0", "-")
    weak = curve_of("weak", "nfet_01v8", 1, exponential_sweep("nfet_01v8", slope=1.0))
    with pytest.raises(TableError, match="not reached"):
        at_density(weak, 1e-7)


def test_pmos_magnitudes():
    sweep = {name: -values for name, values in exponential_sweep("pfet_01v8").items()}
    curve = curve_of("pmos", "pfet_01v8", 2, sweep)
    assert curve[-1]["Vgs"] == pytest.approx(1.8)
    assert all(point["ID"] > 0 and point["gm_over_id"] == pytest.approx(25) for point in curve)


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda sweep: sweep.pop(probe("nfet_01v8", "gds")), "vectors"),
        (lambda sweep: sweep.update({"v(g)": sweep["v(g)"][:-1]}), "points"),
        (lambda sweep: sweep[probe("nfet_01v8", "gm")].__setitem__(7, math.nan), "not finite"),
        (lambda sweep: sweep["v(g)"].__setitem__(7, 0.5), "point 7"),
        (lambda sweep: sweep[probe("nfet_01v8", "gds")].__setitem__(9, 0.0), "zero ID or gds"),
    ],
)
def test_garbled_sweep_fails(garble, message):
    found = exponential_sweep("nfet_01v8")
    garble(found)
    with pytest.raises(TableError, match=message):
        curve_of("garbled", "nfet_01v8", 1, found)


# SWEEPS IN NGSPICE

def csv_lengths(path):
    with open(path, newline="") as handle:
        return [float(row["L"]) for row in csv.DictReader(handle)]


def test_sweep_at_tt(tmp_path):
    name, rows, refused = sweep(tmp_path, "nfet_01v8", "tt", 27)
    assert (name, refused) == ("nfet_01v8_tt_27", [])
    assert [row[3] for row in rows] == list(LENGTHS)
    # the project's tables before the sweeps moved to the shared library
    assert rows[0][4:] == ("0.358", "28.1", "0.443", "25.7", "0.540", "21.8")
    assert rows[-1][4:] == ("0.437", "23.6", "0.539", "21.2", "0.672", "13.2")
    assert csv_lengths(tmp_path / f"{name}.csv") == [length for length in LENGTHS for _ in range(POINTS)]
    assert (tmp_path / "decks" / name / "L20.sp").read_text().startswith("gm/ID sweep nfet_01v8 tt 27 C L=20")


def test_size_that_the_kit_refuses(tmp_path):
    name, rows, refused = sweep(tmp_path, "pfet_01v8", "ss", 27)
    assert refused == [8]
    assert rows[LENGTHS.index(8)][4:] == ("kit refuses",) * 6
    assert 8 not in csv_lengths(tmp_path / f"{name}.csv")


def test_other_spice_errors_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(gmid, "vectors", lambda device: ["v(g)", "@m.x9.nosuch[id]"])
    with pytest.raises(TableError, match="nosuch"):
        sweep(tmp_path, "nfet_01v8", "tt", 27)
