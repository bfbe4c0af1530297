from pathlib import Path

import numpy as np
import pytest

from smidge import measure
from smidge.measure import (
    alternation,
    box_tc_ppm,
    comparator_trip,
    dac_figures,
    error_pct,
    line_sensitivity,
    peak_ratio,
    pin_fall,
    pin_levels,
    pin_supply,
    read_wrdata,
    settle_us,
    supply_dips,
)

CASES = Path(__file__).resolve().parent / "cases"
UNIT = 1.25e-9


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as file:
        for row in range(len(scale)):
            file.write("".join(f" {scale[row]:.8e}  {vector[row]:.8e} " for vector in vectors) + "\n")
    return path


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


# WRDATA FILES

def test_reads_pairs():
    temps, (i1, i2) = read_wrdata(CASES / "tc_three_points.dat", 2)
    assert list(temps) == [0, 35, 70]
    assert list(i1) == [99e-9, 100e-9, 101e-9]
    assert list(i2) == [98e-9, 100e-9, 102e-9]


@pytest.mark.parametrize(
    "name",
    [
        "missing.dat",
        "empty.dat",
        "ragged.dat",
        "three_columns.dat",
        "letter_o.dat",
        "nan.dat",
        "one_point.dat",
        "scale_mismatch.dat",
        "header.dat",
        "truncated.dat",
    ],
)
def test_garbled_file_fails(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, 2)


@pytest.mark.parametrize("name", ["missing.dat", "empty.dat", "letter_o.dat", "nan.dat", "one_point.dat"])
def test_cli_fails_on_garbled_file(name, capsys):
    assert measure.main(["--dir", str(CASES), "tc", name]) != 0
    assert capsys.readouterr().out == ""


# TEMPERATURE

def test_box_tc_of_known_slope():
    temps = np.linspace(0, 70, 15)
    currents = 100e-9 * (1 + 150e-6 * (temps - 27))
    mean = 100e-9 * (1 + 150e-6 * (35 - 27))
    assert box_tc_ppm(temps, currents) == pytest.approx(150 * 100e-9 / mean, rel=1e-9)
    assert box_tc_ppm(temps, currents[::-1]) == pytest.approx(150 * 100e-9 / mean, rel=1e-9)


def test_box_tc_rejects_bad_input():
    with pytest.raises(ValueError):
        box_tc_ppm([27], [100e-9])
    with pytest.raises(ValueError):
        box_tc_ppm([0, 70], [100e-9, np.nan])
    with pytest.raises(ValueError):
        box_tc_ppm([27, 27], [100e-9, 101e-9])


def test_cli_tc_takes_worst_output(capsys):
    assert measure.main(["--dir", str(CASES), "tc", "tc_three_points.dat"]) == 0
    assert figures(capsys) == {"tc_ppm": pytest.approx(4 / (100 * 70) * 1e6, abs=1e-4)}


# SUPPLY

def test_line_sensitivity_of_known_slope():
    vdds = np.linspace(1.62, 1.98, 7)
    rising = 100e-9 * (1 + 0.02 * (vdds - 1.8))
    assert line_sensitivity(vdds, rising) == pytest.approx((2.0, 2.0), rel=1e-9)
    assert line_sensitivity(vdds, rising[::-1]) == pytest.approx((2.0, -2.0), rel=1e-9)


def test_line_sensitivity_box_against_endpoints():
    vdds = np.linspace(1.62, 1.98, 7)
    bowl = 100e-9 * (1 + 0.05 * (vdds - 1.8) ** 2)
    box, slope = line_sensitivity(vdds, bowl)
    assert box == pytest.approx(0.05 * 0.18**2 / 0.36 * 100, rel=1e-9)
    assert slope == pytest.approx(0, abs=1e-9)


def test_line_sensitivity_interpolates_nominal():
    vdds = np.array([1.62, 1.98])
    currents = np.array([99e-9, 101e-9])
    assert line_sensitivity(vdds, currents) == pytest.approx((2 / 0.36, 2 / 0.36), rel=1e-9)
    with pytest.raises(ValueError):
        line_sensitivity(vdds, currents, v_nominal=2.5)


def test_cli_line_takes_worst_output(tmp_path, capsys):
    vdds = np.linspace(1.62, 1.98, 7)
    gentle = 100e-9 * (1 + 0.01 * (vdds - 1.8))
    steep = 100e-9 * (1 - 0.03 * (vdds - 1.8))
    for first, second in ((gentle, steep), (steep, gentle)):
        write_wrdata(tmp_path / "line.dat", vdds, first, second)
        assert measure.main(["--dir", str(tmp_path), "line", "line.dat"]) == 0
        assert figures(capsys) == {
            "ls_pct_per_v": pytest.approx(3.0, abs=1e-4),
            "ls_signed_pct_per_v": pytest.approx(-3.0, abs=1e-4),
        }


# DAC

def ideal_dac():
    return UNIT * (48 + np.arange(64))


def test_ideal_dac():
    result = dac_figures(np.arange(64), ideal_dac())
    assert result.range_down_pct == pytest.approx(40.0)
    assert result.range_up_pct == pytest.approx(38.75)
    assert result.step_max_pct == pytest.approx(1.25)
    assert result.step_min_pct == pytest.approx(1.25)


def test_dac_with_low_mid_code():
    currents = ideal_dac()
    currents[32] = UNIT * 78.9
    result = dac_figures(np.arange(64), currents)
    assert result.step_min_pct == pytest.approx(-0.1 / 78.9 * 100)
    assert result.step_max_pct == pytest.approx(2.1 / 78.9 * 100)
    assert result.range_down_pct == pytest.approx(30.9 / 78.9 * 100)
    assert result.range_up_pct == pytest.approx(32.1 / 78.9 * 100)


def test_dac_codes_must_be_complete_and_in_order():
    with pytest.raises(ValueError):
        dac_figures(np.arange(63), ideal_dac()[:63])
    with pytest.raises(ValueError):
        dac_figures(np.arange(64)[::-1], ideal_dac())
    with pytest.raises(ValueError):
        dac_figures(np.arange(1, 65), ideal_dac())


def test_cli_dac_takes_worst_of_each_figure(tmp_path, capsys):
    codes = np.arange(64)
    narrow = UNIT * (52 + 0.9 * codes)  # smaller range, steps 1.125%
    planted = ideal_dac()
    planted[20] = planted[21] + 0.2 * UNIT  # steps of 2.5% then -0.25%
    expected_max = (planted[20] - planted[19]) / planted[32] * 100
    expected_min = (planted[21] - planted[20]) / planted[32] * 100
    for first, second in ((narrow, planted), (planted, narrow)):
        write_wrdata(tmp_path / "dac.dat", codes, first, second)
        assert measure.main(["--dir", str(tmp_path), "dac", "dac.dat"]) == 0
        assert figures(capsys) == {
            "range_down_pct": pytest.approx((80.8 - 52) / 80.8 * 100, abs=1e-4),
            "range_up_pct": pytest.approx(0.9 * 31 / 80.8 * 100, abs=1e-4),
            "step_max_pct": pytest.approx(expected_max, abs=1e-4),
            "step_min_pct": pytest.approx(expected_min, abs=1e-4),
        }
    assert expected_min < 0 < 2 < expected_max


# SETTLING

def start_up_wave():
    time = np.arange(0, 2001) * 1e-6
    current = np.where(time < 300e-6, 0.0, 100e-9)
    current[time == 450e-6] = 112e-9  # one excursion past the band
    current[time == 451e-6] = 108e-9
    return time, current


def test_settle_is_last_exit():
    time, current = start_up_wave()
    assert settle_us(time, current, 100e-9) == pytest.approx(450)
    assert settle_us(time, np.where(time < 300e-6, 0.0, 100e-9), 100e-9) == pytest.approx(299)


def test_settle_never_outside_returns_first_time():
    time = np.linspace(10e-6, 1e-3, 50)
    assert settle_us(time, np.full(50, 100e-9), 100e-9) == pytest.approx(10)


def test_settle_needs_positive_final():
    time, current = start_up_wave()
    for final in (-100e-9, 0.0, float("nan")):
        with pytest.raises(ValueError):
            settle_us(time, current, final)


def unsettled_tail():
    """150 nA decaying to 100 nA with a 1 ms time constant, cut at 3 ms (102.5 nA)."""
    time = np.arange(0, 3001) * 1e-6
    return time, 100e-9 + 50e-9 * np.exp(-time / 1e-3)


def test_settle_against_operating_point_not_last_sample():
    time, current = unsettled_tail()
    # 50 exp(-t / 1 ms) = 10 at t = ln 5 ms
    assert settle_us(time, current, 100e-9) == pytest.approx(1609, abs=1)
    # against its own last sample (102.49 nA) the same run would read 242 us early
    assert settle_us(time, current, current[-1]) == pytest.approx(1367, abs=1)
    # still 2.5% high at the end, so it never settles to 1%
    assert settle_us(time, current, 100e-9, band=0.01) == pytest.approx(3000)


def test_settle_tight_band():
    time = np.arange(0, 5001) * 1e-6
    current = 100e-9 + 50e-9 * np.exp(-time / 1e-3)
    # 50 exp(-t / 1 ms) = 1 at t = ln 50 ms
    assert settle_us(time, current, 100e-9, band=0.01) == pytest.approx(3912, abs=1)
    with pytest.raises(ValueError):
        settle_us(time, current, 100e-9, band=0)


def ringing_tail():
    """Settled at 104 nA, with every second step 8.3 nA low, as trapezoidal ringing gives."""
    time = np.arange(0, 3001) * 1e-6
    current = np.full_like(time, 104e-9)
    current[1::2] -= 8.3e-9
    return time, current


def test_alternation_known_answers():
    time, current = ringing_tail()
    assert alternation(current, 104e-9) == pytest.approx(8.3 / 104)
    _, smooth = unsettled_tail()
    assert alternation(smooth, 100e-9) == 0.0
    # one peak is up, down: no alternation
    assert alternation([0, 1, 3, 2, 2], 1.0) == 0.0
    # up, down, up of 1, 2 and 3 is an alternation of the smallest step
    assert alternation([0, 1, -1, 2], 10.0) == pytest.approx(0.1)


def test_settle_refuses_ringing():
    time, current = ringing_tail()
    with pytest.raises(ValueError, match="alternates"):
        settle_us(time, current, 104e-9)
    # ringing of 0.4% stays under the limit and is measured
    current = np.full_like(time, 100e-9)
    current[1::2] -= 0.4e-9
    assert settle_us(time, current, 100e-9) == pytest.approx(0)


def test_settle_judges_alternation_after_settling():
    time, current = start_up_wave()
    # a kick that alternates by microamps before the output settles
    current[310:320:2] = 2e-6
    assert settle_us(time, current, 100e-9) == pytest.approx(450)
    # alternation of 1% inside the band after it is refused
    current[1000:1010:2] = 101e-9
    with pytest.raises(ValueError, match="alternates"):
        settle_us(time, current, 100e-9)


def test_settle_judges_the_last_steps_of_wide_ringing():
    # ringing of 30% leaves the band at every other step up to the end
    time = np.arange(0, 3001) * 1e-6
    current = np.full_like(time, 100e-9)
    current[1::2] += 30e-9
    with pytest.raises(ValueError, match="alternates"):
        settle_us(time, current, 100e-9)


def write_settle(folder, sn_final=0.02, injection_final=50e-12, scale2=1.0, op=(100e-9, 100e-9, 55e-9)):
    time, current = start_up_wave()
    late = np.where(time < 300e-6, 0.0, 100e-9) * scale2
    sn = np.where(time < 400e-6, 0.6, sn_final)
    injection = np.where(time < 400e-6, 200e-9, injection_final)
    write_wrdata(folder / "wave.dat", time, current, late, sn, injection)
    write_wrdata(folder / "op.dat", [op[0]], [op[0]], [op[1]], [op[2]])


def test_cli_settle(tmp_path, capsys):
    write_settle(tmp_path)
    assert measure.main(["--dir", str(tmp_path), "settle", "wave.dat", "op.dat"]) == 0
    assert figures(capsys) == {
        "settle_us": pytest.approx(450),
        "settle_1pct_us": pytest.approx(450),
        "peak_ratio": pytest.approx(1.12),
    }


def test_peak_ratio_is_over_each_outputs_own_operating_point():
    high = np.array([0, 300e-9, 100e-9])
    low = np.array([0, 110e-9, 50e-9])
    assert peak_ratio([high, low], (100e-9, 50e-9)) == pytest.approx(3.0)
    assert peak_ratio([high, low], (200e-9, 50e-9)) == pytest.approx(2.2)


def test_peak_ratio_leaves_out_the_first_microsecond():
    # a displacement spike at the first step of a uic transient, then a 1.5 times overshoot
    time = np.array([0, 2e-9, 0.5e-6, 1e-6, 20e-6, 40e-6])
    current = np.array([0, 4.7e-6, 0, 20e-9, 150e-9, 100e-9])
    assert peak_ratio([current], (100e-9,)) == pytest.approx(47)
    assert peak_ratio([current], (100e-9,), time) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="no sample after"):
        peak_ratio([current[:3]], (100e-9,), time[:3])


def test_cli_settle_peak_of_the_smaller_output(tmp_path, capsys):
    # i2 at 100 nA over an operating point of 40 nA peaks at 2.5 times it, above i1's 1.12
    write_settle(tmp_path, op=(100e-9, 40e-9, 35e-9), scale2=0.4)
    wave = tmp_path / "wave.dat"
    rows = wave.read_text().splitlines()
    fields = rows[500].split()
    fields[3] = "1.00000000e-07"
    rows[500] = " ".join(fields)
    wave.write_text("\n".join(rows) + "\n")
    assert measure.main(["--dir", str(tmp_path), "settle", "wave.dat", "op.dat"]) == 0
    assert figures(capsys)["peak_ratio"] == pytest.approx(2.5)


@pytest.mark.parametrize(
    "case",
    [
        {"sn_final": 0.5},  # SN left high
        {"injection_final": 1e-9},  # injection above 0.2% of Iref
        {"scale2": 0.9},  # IOUT2 10% below its operating point
    ],
)
def test_cli_settle_fails_checks(tmp_path, capsys, case):
    write_settle(tmp_path, **case)
    assert measure.main(["--dir", str(tmp_path), "settle", "wave.dat", "op.dat"]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err


def test_cli_settle_needs_both_files(tmp_path, capsys):
    write_settle(tmp_path)
    (tmp_path / "op.dat").unlink()
    assert measure.main(["--dir", str(tmp_path), "settle", "wave.dat", "op.dat"]) != 0
    assert capsys.readouterr().out == ""


# SUPPLY DIPS

DIP_PERIOD = 7020  # us, from one dip's start to the next


def dip_supply(time, vdd=1.8, levels=(0.8, 0.9)):
    """Full supply for 100 us, then 3 ms at each level and 4 ms back, with 10 us edges."""
    edges, volts = [0], [vdd]
    for index, level in enumerate(levels):
        start = 100 + index * DIP_PERIOD
        edges += [start, start + 10, start + 3010, start + 3020]
        volts += [vdd, level, level, vdd]
    edges.append(edges[-1] + 4000)
    volts.append(vdd)
    return np.interp(time, np.array(edges) * 1e-6, volts)


def dip_run(vdd=1.8, levels=(0.8, 0.9)):
    """Both outputs at zero through each dip, a kick on the supply's return and a known last exit.

    i1 (100 nA) is back in its band 850 us after the first return and 400 us after the second;
    i2 (50 nA) is back after 600 us and 1300 us. The kicks are 3 and 2.4 times the operating
    point, and a 5 times spike inside the second dip is before the supply's return.
    """
    time = np.arange(0, 1415) * 10e-6
    at = np.rint(time * 1e6).astype(int)
    supply = dip_supply(time, vdd, levels)
    low = supply < vdd - 1e-6
    i1 = np.where(low, 0.0, 100e-9)
    i2 = np.where(low, 0.0, 50e-9)
    for back, late1, late2 in ((3120, 850, 600), (10140, 400, 1300)):
        window = (at >= back) & (at < back + 200)
        i1[window] = 20e-9
        i2[window] = 10e-9
        i1[at == back + late1] = 112e-9
        i1[at == back + late1 + 10] = 108e-9
        i2[(at > back + 200) & (at <= back + late2)] = 40e-9
    i1[at == 3320] = 300e-9
    i2[at == 10340] = 120e-9
    i1[at == 9000] = 500e-9
    sn = np.where(low, 0.5, 0.02)
    injection = np.where(low, 20e-9, 20e-12)
    return time, [i1, i2, sn, injection, supply]


def write_dip(folder, time, waves, op=(100e-9, 50e-9, 37.5e-9)):
    write_wrdata(folder / "dip.dat", time, *waves)
    write_wrdata(folder / "op.dat", [0.0], *[[value] for value in op])


def run_dip(folder):
    return measure.main(["--dir", str(folder), "dip", "dip.dat", "op.dat"])


def test_supply_dips_from_the_supply_waveform():
    time = np.arange(0, 1415) * 10e-6
    dips = supply_dips(dip_supply(time, vdd=1.62))
    assert [dip.name for dip in dips] == ["08", "09"]
    assert [dip.level for dip in dips] == pytest.approx([0.8, 0.9])
    assert [time[dip.start] * 1e6 for dip in dips] == pytest.approx([110, 7130])
    assert [time[dip.back] * 1e6 for dip in dips] == pytest.approx([3120, 10140])
    assert [time[dip.end] * 1e6 for dip in dips] == pytest.approx([7120, 14140])


def test_supply_dips_on_an_uneven_time_axis():
    # samples on the edges, as a simulator puts them, and none at the exact corners
    time = np.sort(np.concatenate([np.arange(0, 1415) * 10e-6, np.arange(3110.5, 3120, 1) * 1e-6]))
    dips = supply_dips(dip_supply(time))
    assert time[dips[0].back] * 1e6 == pytest.approx(3120)
    assert time[dips[0].back - 1] * 1e6 == pytest.approx(3119.5)


@pytest.mark.parametrize(
    "volts, message",
    [
        ([1.8, 1.8, 1.8], "never dips"),
        ([1.8, 0.8, 0.8], "does not return"),
        ([1.8, 0.85, 1.8], "whole tenth"),
        ([1.8, 0.8, 1.8, 0.8, 1.8], "same level"),
        ([1.8, 1.9, 0.8, 1.8], "rises above"),
        ([0.0, 0.8, 0.0], "positive"),
    ],
)
def test_supply_dips_refused(volts, message):
    with pytest.raises(ValueError, match=message):
        supply_dips(volts)


def test_cli_dip(tmp_path, capsys):
    time, waves = dip_run()
    write_dip(tmp_path, time, waves)
    assert run_dip(tmp_path) == 0
    assert figures(capsys) == {
        "recovery_us": pytest.approx(1300),
        "recovery_08_us": pytest.approx(850),
        "recovery_09_us": pytest.approx(1300),
        "peak_ratio": pytest.approx(3.0),
    }


def test_cli_dip_later_first_dip_and_the_other_peak(tmp_path, capsys):
    time, (i1, i2, sn, injection, supply) = dip_run(vdd=1.62)
    at = np.rint(time * 1e6).astype(int)
    i1[at == 3320] = 100e-9
    i2[at == 3120 + 1900] = 56e-9
    write_dip(tmp_path, time, [i1, i2, sn, injection, supply])
    assert run_dip(tmp_path) == 0
    assert figures(capsys) == {
        "recovery_us": pytest.approx(1900),
        "recovery_08_us": pytest.approx(1900),
        "recovery_09_us": pytest.approx(1300),
        "peak_ratio": pytest.approx(2.4),
    }


def test_cli_dip_three_levels_slowest_last(tmp_path, capsys):
    # the bench's three dips, with i1 back 850, 400 and 1490 us and i2 600, 1300 and 300 us after each return
    levels = (0.8, 0.9, 1.0)
    time = np.arange(0, 2117) * 10e-6
    at = np.rint(time * 1e6).astype(int)
    supply = dip_supply(time, 1.62, levels)
    low = supply < 1.62 - 1e-6
    i1 = np.where(low, 0.0, 100e-9)
    i2 = np.where(low, 0.0, 50e-9)
    for index, (late1, late2) in enumerate(((850, 600), (400, 1300), (1490, 300))):
        back = 3120 + index * DIP_PERIOD
        i1[(at >= back) & (at <= back + late1)] = 30e-9
        i2[(at >= back) & (at <= back + late2)] = 20e-9
    sn = np.where(low, 0.5, 0.02)
    injection = np.where(low, 20e-9, 20e-12)
    write_dip(tmp_path, time, [i1, i2, sn, injection, supply])

    assert [dip.name for dip in supply_dips(supply)] == ["08", "09", "10"]
    assert run_dip(tmp_path) == 0
    assert figures(capsys) == {
        "recovery_us": pytest.approx(1490),
        "recovery_08_us": pytest.approx(850),
        "recovery_09_us": pytest.approx(1300),
        "recovery_10_us": pytest.approx(1490),
        "peak_ratio": pytest.approx(1.0),
    }


def test_cli_dip_without_disturbance_reads_zero(tmp_path, capsys):
    time, (i1, i2, sn, injection, supply) = dip_run()
    write_dip(tmp_path, time, [np.full_like(time, 100e-9), np.full_like(time, 50e-9), sn, injection, supply])
    assert run_dip(tmp_path) == 0
    assert figures(capsys) == {
        "recovery_us": 0.0,
        "recovery_08_us": 0.0,
        "recovery_09_us": 0.0,
        "peak_ratio": pytest.approx(1.0),
    }


def test_cli_dip_not_recovered_in_its_window(tmp_path, capsys):
    # the first dip leaves i2 at 80% up to the start of the second dip
    time, (i1, i2, sn, injection, supply) = dip_run()
    at = np.rint(time * 1e6).astype(int)
    i2[(at >= 3120) & (at <= 7120)] = 40e-9
    write_dip(tmp_path, time, [i1, i2, sn, injection, supply])
    assert run_dip(tmp_path) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "4000 us after the supply's return from 0.8 V, i2 -20.0%" in captured.err
    assert "not recovered" in captured.err


@pytest.mark.parametrize(
    "sample, wave, value, message",
    [
        (7120, 2, 0.5, "SN is 0.5 V"),  # SN high at the end of the first window
        (14140, 3, 1e-9, "injection is 1e-09 A"),  # injection above 0.2% of Iref
        (7120, 0, 107e-9, "i1 is 1.07e-07 A"),  # inside the band, 7% from the operating point
    ],
)
def test_cli_dip_end_state(tmp_path, capsys, sample, wave, value, message):
    time, waves = dip_run()
    at = np.rint(time * 1e6).astype(int)
    waves[wave][at == sample] = value
    write_dip(tmp_path, time, waves)
    assert run_dip(tmp_path) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_cli_dip_refuses_ringing_after_recovery(tmp_path, capsys):
    time, (i1, i2, sn, injection, supply) = dip_run()
    at = np.rint(time * 1e6).astype(int)
    ringing = (at > 12000) & (at < 12200)
    i2[ringing & (at % 20 == 0)] = 51e-9
    write_dip(tmp_path, time, [i1, i2, sn, injection, supply])
    assert run_dip(tmp_path) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "from 0.9 V" in captured.err
    assert "alternates" in captured.err


def test_cli_dip_needs_the_supply(tmp_path, capsys):
    time, waves = dip_run()
    write_dip(tmp_path, time, waves[:4])
    assert run_dip(tmp_path) != 0
    assert capsys.readouterr().out == ""


# ERROR FROM TARGET

@pytest.mark.parametrize(
    "currents, magnitude, signed, index",
    [
        ([97e-9, 104e-9], 4, 4, 1),
        ([104e-9, 97e-9], 4, 4, 0),
        ([103e-9, 96e-9], 4, -4, 1),
        ([96e-9, 103e-9], 4, -4, 0),
        ([100e-9, 98.5e-9, 101e-9], 1.5, -1.5, 1),
    ],
)
def test_error_pct_picks_worst(currents, magnitude, signed, index):
    result = error_pct(currents)
    assert result[0] == pytest.approx(magnitude)
    assert result[1] == pytest.approx(signed)
    assert result[2] == index


def test_error_pct_rejects_bad_input():
    with pytest.raises(ValueError):
        error_pct([])
    with pytest.raises(ValueError):
        error_pct([100e-9, np.nan])


def trip_sweep():
    """A made-up open-loop sweep: equilibrium at PG 0.85 V, trip where the output is 30 nA."""
    pg = np.linspace(0.5, 1.5, 201)
    output = 100e-9 * np.exp((0.85 - pg) / 0.035)
    pg_current = 1e-9 * (0.85 - pg)
    pullup = output / 25
    # the test devices sink 1.6 times the pull-up at 100 nA and exactly the pull-up at 30 nA
    hold = 1 + 0.6 * np.log(output / 30e-9) / np.log(100 / 30)
    net = pullup * (1 - hold)
    return pg, output, pg_current, net, pullup


def test_comparator_trip_known_answer():
    # linear interpolation over 5 mV steps of an exponential leaves a few tenths of a percent
    found = comparator_trip(*trip_sweep())
    assert found.trip == pytest.approx(0.30, rel=5e-3)
    assert found.hold == pytest.approx(1.6, rel=5e-3)


def test_comparator_trip_needs_an_equilibrium():
    pg, output, pg_current, net, pullup = trip_sweep()
    with pytest.raises(ValueError, match="no loop equilibrium"):
        comparator_trip(pg, output, np.abs(pg_current) + 1e-12, net, pullup)


def test_comparator_trip_refuses_injection_at_the_operating_point():
    pg, output, pg_current, net, pullup = trip_sweep()
    with pytest.raises(ValueError, match="pull-up wins at the operating point"):
        comparator_trip(pg, output, pg_current, np.abs(net) + 1e-15, pullup)


def test_comparator_trip_needs_a_trip():
    pg, output, pg_current, net, pullup = trip_sweep()
    with pytest.raises(ValueError, match="never wins"):
        comparator_trip(pg, output, pg_current, -np.abs(net) - 1e-15, pullup)


def test_cli_trip(tmp_path, capsys):
    pg, *vectors = trip_sweep()
    rows = [" ".join(f"{x:.10e} {value:.10e}" for value in values) for x, *values in zip(pg, *vectors)]
    (tmp_path / "trip.dat").write_text("\n".join(rows) + "\n")
    assert measure.main(["--dir", str(tmp_path), "trip", "trip.dat"]) == 0
    assert figures(capsys) == {"trip_pct": pytest.approx(30, rel=5e-3), "hold_ratio": pytest.approx(1.6, rel=5e-3)}


# TRIM PIN LEVELS

PIN_START, PIN_STOP = 0.600, 0.610  # V, the made-up output ramps between these


def pin_sweep(bit, vdd=1.8, mid=(108e-9, 107e-9), stop=PIN_STOP):
    """Both outputs against one pin's level, ramping linearly from one code to the next."""
    level = np.linspace(0, vdd, 3601)
    share = np.clip((level - PIN_START) / (stop - PIN_START), 0, 1)
    base = 0 if bit == 5 else 32
    return level, [current * (48 + base + 2 ** bit * share) / 80 for current in mid]


@pytest.mark.parametrize("bit", range(6))
def test_pin_levels_known_answer(bit):
    level, outputs = pin_sweep(bit)
    # a tenth of an LSB into a ramp of 2**bit LSB over 10 mV
    margin = (PIN_STOP - PIN_START) * 0.1 / 2 ** bit
    vil, vih = pin_levels(level, outputs, bit)
    assert vil == pytest.approx(PIN_START + margin, abs=1e-9)
    assert vih == pytest.approx(PIN_STOP - margin, abs=1e-9)


def test_pin_levels_take_the_later_output():
    level, (i1, _) = pin_sweep(0)
    _, (i2, _) = pin_sweep(0, stop=0.620)
    vil, vih = pin_levels(level, (i1, i2), 0)
    assert vil == pytest.approx(PIN_START + 0.001, abs=1e-9)
    assert vih == pytest.approx(0.620 - 0.002, abs=1e-9)


@pytest.mark.parametrize("bit, moved", [(3, 1), (0, 4), (5, 0)])
def test_pin_levels_refuse_a_pin_that_moves_another_bit(bit, moved):
    level, outputs = pin_sweep(bit)
    base = 0 if bit == 5 else 32
    unit = [current[-1 if bit == 5 else 0] / 80 for current in outputs]
    share = np.clip((level - PIN_START) / (PIN_STOP - PIN_START), 0, 1)
    if bit == 5:
        outputs = [80 * u - moved * u * (1 - share) for u in unit]
    else:
        outputs = [(48 + base + moved * share) * u for u in unit]
    with pytest.raises(ValueError, match=f"TRIM{bit} moves an output by"):
        pin_levels(level, outputs, bit)


def test_pin_levels_refuse_garbled_sweeps():
    level, outputs = pin_sweep(2)
    with pytest.raises(ValueError, match="rising"):
        pin_levels(level[::-1], [current[::-1] for current in outputs], 2)
    broken = [outputs[0].copy(), outputs[1]]
    broken[0][100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pin_levels(level, broken, 2)
    with pytest.raises(ValueError, match="no trim pin"):
        pin_levels(level, outputs, 6)


def test_pin_fall_below_both_rails():
    level, outputs = pin_sweep(2)
    assert pin_fall(outputs, 2) == 0
    outputs[1][level == level[1082]] *= 0.75
    # 25% of the pin's low rail, which is mid code
    assert pin_fall(outputs, 2) == pytest.approx(0.25)
    level, outputs = pin_sweep(5)
    outputs[0][1082] -= outputs[0][-1] * 0.1
    assert pin_fall(outputs, 5) == pytest.approx(0.1)


def test_pin_supply_known_answer():
    level = np.linspace(0, 1.8, 181)
    idd = 480e-9 + 560e-9 * np.exp(-((level - 0.61) / 0.05) ** 2) + 80e-9 * (level > 1.0)
    low, peak, where, high = pin_supply(level, idd)
    assert low == pytest.approx(480e-9, rel=1e-6)
    assert (peak, where) == (pytest.approx(1040e-9, rel=1e-3), pytest.approx(0.61))
    assert high == pytest.approx(560e-9, rel=1e-6)


def test_cli_pins(tmp_path, capsys):
    level = np.linspace(0, 1.8, 3601)
    idd = 480e-9 + 560e-9 * np.exp(-((level - 0.605) / 0.05) ** 2)
    i1 = np.where(level > 0.605, 149e-9, 65e-9)
    write_wrdata(tmp_path / "pins_all.dat", level / 1.8, level, idd, i1, i1)
    for bit in range(6):
        level, outputs = pin_sweep(bit, stop=0.610 + 0.002 * bit)
        write_wrdata(tmp_path / f"pins_{bit}.dat", level / 1.8, level, *outputs)
    assert measure.main(["--dir", str(tmp_path), "pins"]) == 0
    printed = figures(capsys)
    assert printed["vil_v"] == pytest.approx(PIN_START + 0.001 / 32, abs=1e-4)
    assert printed["vih_v"] == pytest.approx(0.620 - 0.02 * 0.1 / 32, abs=1e-4)
    assert printed["vil0_v"] == pytest.approx(0.601, abs=1e-4)
    assert printed["vih0_v"] == pytest.approx(0.609, abs=1e-4)
    assert printed["fall_pct"] == 0
    assert printed["idd_peak_na"] == pytest.approx(1040, rel=1e-3)
    assert printed["idd_peak_level_v"] == pytest.approx(0.605, abs=1e-3)
    assert (printed["idd_low_na"], printed["idd_high_na"]) == (pytest.approx(480, rel=1e-3), pytest.approx(480, rel=1e-3))
    assert len(printed) == 19


def test_cli_pins_needs_every_pin(tmp_path, capsys):
    level = np.linspace(0, 1.8, 181)
    write_wrdata(tmp_path / "pins_all.dat", level / 1.8, level, np.full(181, 500e-9), level, level)
    assert measure.main(["--dir", str(tmp_path), "pins"]) == 1
    assert "pins_0.dat: no such file" in capsys.readouterr().err


# POWER-DOWN CYCLES

def wake_run(pulses=((100, 105),)):
    """A steady supply, PD high over each (start, end) in us, the window after the last fall.

    With the default 5 us pulse, i1 (100 nA) leaves its 10% band last 299 us after PD falls
    and its 1% band 699 us after it; i2 (50 nA) peaks at 1.2 times 500 us after the fall and
    leaves its 10% band there. At PD's rise i1 spikes to 1.3 times for one sample.
    """
    at = np.arange(0, 3000)
    time = at * 1e-6
    high = np.zeros(len(at), dtype=bool)
    for first, last in pulses:
        high |= (at >= first) & (at < last)
    pd = np.where(high, 1.8, 0.0)
    i1 = np.where(high, 0.0, 100e-9)
    i2 = np.where(high, 0.0, 50e-9)
    fall = pulses[-1][1]
    i1[(at >= fall) & (at < fall + 300)] = 85e-9
    i1[(at >= fall + 300) & (at < fall + 700)] = 98e-9
    i2[at == fall + 500] = 60e-9
    i1[at == pulses[0][0]] = 130e-9
    sn = np.full(len(at), 0.01)
    injection = np.full(len(at), 1e-12)
    supply = np.full(len(at), 1.8)
    return time, [i1, i2, sn, injection, pd, supply]


def run_wake(folder, time, waves, op=(100e-9, 50e-9, 37.5e-9)):
    write_wrdata(folder / "wake.dat", time, *waves)
    write_wrdata(folder / "op.dat", [0.0], *[[value] for value in op])
    return measure.main(["--dir", str(folder), "wake", "wake.dat", "op.dat"])


def test_pd_phases():
    time, (*_, pd, _) = wake_run(((100, 105), (2000, 2600)))
    phases = measure.pd_phases(time, pd)
    assert [(phase.high, phase.start, phase.end) for phase in phases] == [
        (False, 0, 99), (True, 100, 104), (False, 105, 1999), (True, 2000, 2599), (False, 2600, 2999),
    ]


def test_cli_wake_pulse(tmp_path, capsys):
    time, waves = wake_run()
    assert run_wake(tmp_path, time, waves) == 0
    printed = figures(capsys)
    assert printed["wake_us"] == pytest.approx(500)
    assert printed["wake_settled_us"] == pytest.approx(699)
    assert printed["peak_ratio"] == pytest.approx(1.2)
    assert printed["entry_peak_ratio"] == pytest.approx(1.3)
    # a 5 us pulse is judged by its wake-up only
    assert "entry_us" not in printed


def test_cli_wake_long_power_down(tmp_path, capsys):
    time, (i1, i2, *rest) = wake_run(((100, 700),))
    at = np.arange(0, 3000)
    i1[(at >= 100) & (at < 112)] = 5e-9
    i2[(at >= 100) & (at < 104)] = 5e-9
    assert run_wake(tmp_path, time, [i1, i2, *rest]) == 0
    printed = figures(capsys)
    assert printed["entry_us"] == pytest.approx(12)
    # read from the last point where PD is still low, so a clean entry reads 1
    assert printed["entry_peak_ratio"] == pytest.approx(1.0)
    assert printed["wake_us"] == pytest.approx(500)


def test_pd_onset_reads_the_edge_before_half():
    # the buffer trips near a third of VDD, so a spike on the edge below half counts as the entry
    pd = np.array([0, 0, 0, 0.05, 0.6, 1.2, 1.8, 1.8])
    assert measure.pd_onset(pd, 5) == 3
    with pytest.raises(ValueError, match="never low"):
        measure.pd_onset(np.full(4, 1.8), 2)


def test_cli_wake_entry_spike_on_the_rising_edge(tmp_path, capsys):
    time, (i1, i2, sn, injection, pd, supply) = wake_run(((100, 700),))
    pd[99] = 0.6  # the edge sampled under half of the pin's level
    i1[99] = 4e-6
    assert run_wake(tmp_path, time, [i1, i2, sn, injection, pd, supply]) == 0
    assert figures(capsys)["entry_peak_ratio"] == pytest.approx(40)


def test_cli_wake_burst(tmp_path, capsys):
    # five 2 us pulses 20 us apart; i2 peaks at 1.4 times in the third gap, which is judged
    # for its peak but not for its time
    pulses = tuple((100 + 20 * number, 102 + 20 * number) for number in range(5))
    time, (i1, i2, *rest) = wake_run(pulses)
    at = np.arange(0, 3000)
    gaps = (at >= 102) & (at < 180) & (rest[2] == 0)
    i1[gaps] = 40e-9
    i2[at == 150] = 70e-9
    assert run_wake(tmp_path, time, [i1, i2, *rest]) == 0
    printed = figures(capsys)
    assert printed["wake_us"] == pytest.approx(500)
    assert printed["peak_ratio"] == pytest.approx(1.4)


def test_cli_wake_worst_of_either_output(tmp_path, capsys):
    # the slower output and the larger peaks swapped between i1 and i2
    time, (i1, i2, *rest) = wake_run()
    at = np.arange(0, 3000)
    i1[at == 605] = 100e-9
    i1[at == 100] = 100e-9
    i2[(at >= 105) & (at < 1005)] = 40e-9
    i2[at == 100] = 80e-9
    i1[at == 1200] = 140e-9
    assert run_wake(tmp_path, time, [i1, i2, *rest]) == 0
    printed = figures(capsys)
    assert printed["wake_us"] == pytest.approx(1095)
    assert printed["peak_ratio"] == pytest.approx(1.4)
    assert printed["entry_peak_ratio"] == pytest.approx(1.6)


def test_cli_wake_from_power_down_and_ramp(tmp_path, capsys):
    # PD high from the start, once with the supply steady and once through a ramp
    time, (i1, i2, sn, injection, _, supply) = wake_run()
    at = np.arange(0, 3000)
    pd = np.where(at < 105, 1.8, 0.0)
    i1[at < 105] = 0.0
    i2[at < 105] = 0.0
    assert run_wake(tmp_path, time, [i1, i2, sn, injection, pd, supply]) == 0
    printed = figures(capsys)
    assert printed["wake_us"] == pytest.approx(500)
    assert "entry_peak_ratio" not in printed
    ramp = np.minimum(at / 100, 1.0) * 1.8
    pd = np.where(at < 105, ramp, 0.0)
    assert run_wake(tmp_path, time, [i1, i2, sn, injection, pd, ramp]) == 0
    printed = figures(capsys)
    assert printed["wake_us"] == pytest.approx(500)
    # PD rising with the supply is a power-up with PD high, not an entry
    assert "entry_peak_ratio" not in printed and "entry_us" not in printed


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda at, waves: waves[0].__setitem__(slice(2990, 3000), 80e-9), "not awake"),
        (lambda at, waves: waves[2].__setitem__(2999, 0.5), "SN"),
        (lambda at, waves: waves[0].__setitem__(0, 95e-9), "not running at the start"),
        (lambda at, waves: waves[1].__setitem__(99, 52e-9), "not running before PD rose"),
    ],
)
def test_cli_wake_fails_checks(tmp_path, capsys, change, message):
    time, waves = wake_run()
    change(np.arange(0, 3000), waves)
    assert run_wake(tmp_path, time, waves) != 0
    assert message in capsys.readouterr().err


def test_cli_wake_entry_must_end(tmp_path, capsys):
    time, (i1, i2, *rest) = wake_run(((100, 700),))
    i2[(np.arange(0, 3000) >= 100) & (np.arange(0, 3000) < 700)] = 5e-9
    assert run_wake(tmp_path, time, [i1, i2, *rest]) != 0
    assert "still above" in capsys.readouterr().err


def test_cli_wake_needs_a_fall_and_a_window(tmp_path, capsys):
    time, (i1, i2, sn, injection, pd, supply) = wake_run()
    assert run_wake(tmp_path, time, [i1, i2, sn, injection, np.zeros(len(pd)), supply]) != 0
    assert "never rises" in capsys.readouterr().err
    high = np.where(np.arange(0, 3000) >= 100, 1.8, 0.0)
    assert run_wake(tmp_path, time, [i1, i2, sn, injection, high, supply]) != 0
    assert "never falls" in capsys.readouterr().err
    late = np.where((np.arange(0, 3000) >= 100) & (np.arange(0, 3000) < 2200), 1.8, 0.0)
    assert run_wake(tmp_path, time, [i1, i2, sn, injection, late, supply]) != 0
    assert "no wake-up window" in capsys.readouterr().err


def test_cli_wake_needs_the_supply_column(tmp_path, capsys):
    time, (i1, i2, sn, injection, pd, _) = wake_run()
    write_wrdata(tmp_path / "wake.dat", time, i1, i2, sn, injection, pd)
    write_wrdata(tmp_path / "op.dat", [0.0], [100e-9], [50e-9], [37.5e-9])
    assert measure.main(["--dir", str(tmp_path), "wake", "wake.dat", "op.dat"]) != 0
    assert "columns" in capsys.readouterr().err


