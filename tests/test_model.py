import math
import subprocess

import numpy as np
import pytest

from smidge.spice import Spice, SpiceError

from smidge.model import (
    OSDI, PARAMETERS, BlockBench, dac_weights, knee_fit, model_card, model_current, output_fit, supply_slope, switch_fit,
    temperature_fit,
)

NOMINAL = {
    "i0": 54e-9, "a1": -1.0e-4, "a2": 3.8e-6, "s": 0.002,
    "gain": 2.0, "wf": 48.0, "w0": 1.0, "w1": 2.0, "w2": 4.0, "w3": 8.0, "w4": 16.0, "w5": 32.0,
    "vtrip": 0.6, "vs": 0.0005, "r1": 1.0005, "r2": 0.998, "g": 0.0009, "vk": 0.047,
    "iq0": 483e-9, "q1": 7e-5,
}


# TEMPERATURE AND SUPPLY

def test_temperature_fit_known_answer():
    temps = np.array([0.0, 27.0, 70.0])
    dt = temps - 27
    currents = 54e-9 * (1 - 1.0e-4 * dt + 3.8e-6 * dt**2)
    a1, a2 = temperature_fit(temps, currents)
    assert a1 == pytest.approx(-1.0e-4, rel=1e-6)
    assert a2 == pytest.approx(3.8e-6, rel=1e-6)


def test_temperature_fit_any_order():
    temps = np.array([70.0, 0.0, 27.0])
    currents = 54e-9 * (1 + 2e-4 * (temps - 27))
    a1, a2 = temperature_fit(temps, currents)
    assert a1 == pytest.approx(2e-4, rel=1e-6)
    assert a2 == pytest.approx(0, abs=1e-12)


@pytest.mark.parametrize("temps, currents", [
    ([0, 27], [1e-7, 1e-7]),
    ([0, 27, 27], [1e-7, 1e-7, 1e-7]),
    ([0, 27, 70], [1e-7, -1e-7, 1e-7]),
    ([0, 27, 70], [1e-7, math.nan, 1e-7]),
])
def test_temperature_fit_refuses(temps, currents):
    with pytest.raises(ValueError):
        temperature_fit(temps, currents)


def test_supply_slope_sign_and_size():
    assert supply_slope(99e-9, 101e-9, 100e-9) == pytest.approx(0.02 / 0.36)
    assert supply_slope(101e-9, 99e-9, 100e-9) == pytest.approx(-0.02 / 0.36)
    with pytest.raises(ValueError):
        supply_slope(0, 1e-7, 1e-7)


# SINK

def test_output_fit_known_answer():
    amplitude, g = 107.7e-9, 0.0009
    low = amplitude * (1 + g * (0.4 - 1))
    high = amplitude * (1 + g * (1.98 - 1))
    assert output_fit(low, high) == pytest.approx((amplitude, g), rel=1e-9)
    # a falling output gives a negative g
    assert output_fit(high, low)[1] < 0


def test_knee_fit_known_answer():
    amplitude, g, vk = 107.7e-9, 0.0009, 0.047
    current = amplitude * (1 + g * (0.1 - 1)) * math.tanh(0.1 / vk)
    assert knee_fit(current, amplitude, g) == pytest.approx(vk, rel=1e-9)


@pytest.mark.parametrize("share", [1.0, 1.2, 0.0, -0.1])
def test_knee_fit_refuses_no_turn_off(share):
    with pytest.raises(ValueError):
        knee_fit(share * 100e-9 * (1 + 0.0009 * -0.9), 100e-9, 0.0009)


# DAC

def test_dac_weights_known_answer():
    unit = 1.35e-9
    weights = [1.0, 2.0, 3.9, 8.0, 16.1, 31.8]
    wf, found = dac_weights(48 * unit, [(48 + weight) * unit for weight in weights])
    assert wf == 48
    assert found == pytest.approx(weights, rel=1e-9)


def test_dac_weights_refuses():
    with pytest.raises(ValueError):
        dac_weights(1e-7, [1e-7] * 5)
    with pytest.raises(ValueError):
        dac_weights(1e-7, [1.1e-7, 1.2e-7, 1e-7, 1.3e-7, 1.4e-7, 1.5e-7])
    with pytest.raises(ValueError):
        dac_weights(0, [1e-7] * 6)


def tanh_step(voltages, vtrip, vs):
    return 60e-9 + 40e-9 * (1 + np.tanh((voltages - vtrip) / vs)) / 2


def test_switch_fit_known_answer():
    voltages = np.arange(0.55, 0.65, 0.0002)
    vtrip, vs = switch_fit(voltages, tanh_step(voltages, 0.6083, 0.0044))
    assert vtrip == pytest.approx(0.6083, abs=2e-5)
    assert vs == pytest.approx(0.0044, rel=0.01)


def test_switch_fit_refuses():
    voltages = np.arange(0.55, 0.65, 0.001)
    with pytest.raises(ValueError):
        switch_fit(voltages, tanh_step(voltages, 0.6, 0.004)[::-1])
    with pytest.raises(ValueError):
        switch_fit(voltages[::-1], tanh_step(voltages, 0.6, 0.004))
    with pytest.raises(ValueError):
        switch_fit(voltages[:3], tanh_step(voltages[:3], 0.6, 0.004))


# MODEL

def test_model_card_refuses_missing_parameter():
    partial = dict(NOMINAL)
    del partial["w3"]
    with pytest.raises(ValueError, match="w3"):
        model_card("part", partial)


def test_model_current_follows_code_and_output():
    mid = model_current(NOMINAL, 27, 1.8, 32, 1.0, 1)
    assert mid == pytest.approx(54e-9 * 2 * 1.0005 * math.tanh(1 / 0.047))
    assert model_current(NOMINAL, 27, 1.8, 0, 1.0, 1) / mid == pytest.approx(48 / 80, rel=1e-6)
    assert model_current(NOMINAL, 27, 1.8, 32, 1.0, 2) / mid == pytest.approx(0.998 / 1.0005)


def test_compiled_model_matches_its_equation(tmp_path):
    """The compiled model, in ngspice, at three codes, two temperatures, two supplies and outputs."""
    if not OSDI.is_file():
        pytest.fail(f"{OSDI} is missing: make builds it before the tests")
    cases = [(27, 1.8, 32, 1.0), (0, 1.62, 0, 0.4), (70, 1.98, 63, 1.98), (70, 1.8, 25, 0.15)]
    lines = ["compiled model against its equation", model_card("part", NOMINAL)]
    for index, (temp, vdd, code, vout) in enumerate(cases):
        lines += [f"VDD{index} VDD{index} 0 {vdd}", f"VO{index}a O{index}a 0 {vout}", f"VO{index}b O{index}b 0 {vout}"]
        pins = " ".join(f"VDD{index}" if code >> bit & 1 else "0" for bit in range(6))
        lines.append(f"N{index} VDD{index} 0 {pins} O{index}a O{index}b part")
    lines += [".control", f"pre_osdi {OSDI}"]
    for temp in sorted({case[0] for case in cases}):
        lines += [f"option temp={temp}", "op"]
        for index, case in enumerate(cases):
            if case[0] == temp:
                lines += [f"let out{index}a = -i(VO{index}a)", f"let out{index}b = -i(VO{index}b)"]
                lines += [f"print out{index}a", f"print out{index}b"]
    lines += [".endc", ".end"]
    deck = tmp_path / "model.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    printed = {}
    for line in done.stdout.splitlines():
        if "=" in line and line.strip().startswith("out"):
            name, value = line.split("=")
            printed[name.strip()] = float(value)
    assert len(printed) == 2 * len(cases)
    for index, (temp, vdd, code, vout) in enumerate(cases):
        for output, suffix in ((1, "a"), (2, "b")):
            expected = model_current(NOMINAL, temp, vdd, code, vout, output)
            assert printed[f"out{index}{suffix}"] == pytest.approx(expected, rel=1e-6)


def test_parameter_order_matches_model_file():
    from smidge.trim import ROOT

    text = (ROOT / "model" / "smidge_bias.va").read_text()
    declared = [line.split()[2] for line in text.splitlines() if line.strip().startswith("parameter real")]
    assert tuple(declared) == PARAMETERS


# BLOCK BENCH

def branch_stand_in(current):
    """A branch copy's ammeter fed from an ideal current that rises 10% per volt of the supply."""
    return ["branch stand-in", "VDD VDD 0 1.8", "Vref RX 0 0", f"B1 0 RX I = {current} * (1 + 0.1 * (v(VDD) - 1.8))", ".end"]


def test_block_bench_reads_the_running_state():
    bench = BlockBench(Spice(), branch_stand_in(55e-9))
    bench.set(27, 1.8)
    assert bench.op(["i(Vref)"])["i(Vref)"] == pytest.approx(55e-9, rel=1e-9)


def test_block_bench_stops_off_the_running_state():
    bench = BlockBench(Spice(), branch_stand_in(0.1e-9))
    bench.set(0, 1.62)
    with pytest.raises(SpiceError, match="not the running state at 0 C, 1.62 V: Iref is 0.0982 nA, outside 30 to 300 nA"):
        bench.op(["i(Vref)"])


def test_block_bench_judges_every_point_of_a_sweep():
    # 30.2 nA at 1.8 V, under 30 nA below 1.73 V
    bench = BlockBench(Spice(), branch_stand_in(30.2e-9))
    bench.sweep("dc vdd 1.8 1.9 0.05")
    with pytest.raises(SpiceError, match="not the running state at point 1 of dc vdd 1.8 0 -0.1: Iref is 29.9 nA"):
        bench.sweep("dc vdd 1.8 0 -0.1")
