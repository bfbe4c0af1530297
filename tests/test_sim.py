import os
from pathlib import Path

import numpy as np
import pytest

from smidge import sim
from smidge.spice import Spice, SpiceError
from smidge.trim import header_lines

ROOT = Path(__file__).resolve().parents[1]
STAND_IN = ROOT / "tests" / "cases" / "standin_bias.spice"
I_MID = 110e-9


def stand_in(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(header_lines("tt", None, os.environ["PDK_ROOT"])[:-2] + [f".param imid={I_MID}"]) + "\n")
    with open(tmp_path / "sim.log", "w") as log:
        spice = Spice(log)
        spice.load(sim.deck([header, STAND_IN], 1.8))
        return sim.sweeps(spice, 27, 1.8, sn=None)


def test_sweeps_on_the_stand_in(tmp_path):
    point, (vdds, line), (temps, temp) = stand_in(tmp_path)

    # mid code is 80 of 80 units
    assert [current[0] for current in point] == pytest.approx([I_MID, I_MID], rel=1e-6)

    np.testing.assert_allclose(vdds, np.arange(1.62, 1.981, 0.02), atol=1e-9)
    for current in line:
        np.testing.assert_allclose(current, I_MID * (1 + 0.01 * (vdds - 1.8)), rtol=1e-6)

    np.testing.assert_allclose(temps, np.arange(0, 71, 5), atol=1e-9)
    np.testing.assert_allclose(temp[0], I_MID * (1 + 1e-4 * (temps - 27)), rtol=1e-6)
    np.testing.assert_allclose(temp[1], I_MID * (1 - 2e-4 * (temps - 27)), rtol=1e-6)


def test_main_on_the_macro(tmp_path, capsys):
    assert sim.main(["--corner", "tt", "--dir", str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed[0] == "smidge-bias at mid code, tt, 27 C, 1.8 V (schematic)"
    fields = printed[1].split()
    assert 90 < float(fields[1]) < 130 and fields[1] == fields[4]
    assert sum(line.strip().endswith("nA") and " V " in line for line in printed) == 19
    assert sum(line.strip().endswith("nA") and " C " in line for line in printed) == 15
    assert (tmp_path / "tt_27C_1.8V" / "sim.sp").read_text().startswith("smidge-bias output")


def test_main_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT")
    assert sim.main(["--dir", str(tmp_path)]) == 1


def stand_in_sweeps(folder, imid, **options):
    """The sweeps of make sim on the stand-in with its mid-code current set to imid."""
    header = folder / "header.spice"
    header.write_text("\n".join(header_lines("tt", None, os.environ["PDK_ROOT"])[:-2] + [f".param imid={imid}"]) + "\n")
    with open(folder / "sim.log", "w") as log:
        spice = Spice(log)
        spice.load(sim.deck([header, STAND_IN], 1.8))
        return sim.sweeps(spice, 27, 1.8, **options)


def test_sweeps_stop_off_the_running_state(tmp_path):
    with pytest.raises(SpiceError, match="not the running state at the operating point: SN is 1.8 V"):
        stand_in_sweeps(tmp_path, "20n")


def test_sweeps_name_the_first_point_off_the_running_state(tmp_path):
    # IOUT2 falls 0.02% a degree from 30.1 nA at 27 C, under 30 nA from 45 C on
    with pytest.raises(SpiceError, match="not the running state at 45 C: IOUT2 is 30 nA"):
        stand_in_sweeps(tmp_path, "30.1n", sn=None)
