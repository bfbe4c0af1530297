import json
import math
from pathlib import Path

import numpy as np
import pytest

from smidge.model import PARAMETERS, model_current
from smidge.trim import LAST_CODE, MID_CODE, TARGET, Condition, estimate_code, search, worst_error
from smidge.yields import (
    BIN_PCT, BLOCKS, CHECKS, CORNERS, OUTPUT_VOLTAGE, TRIM_POINT, PartsBench, draw_parts, histogram, lockstep_search,
    parse_model_error, read_sets, summary, transistor_check, transistor_lines, trim_chunk, trim_parts, worst_part,
    write_sets, write_table,
)

ROOT = Path(__file__).resolve().parents[1]
SETS = ROOT / "tests" / "cases" / "yield_parameters.csv"
SIGNOFF_OUTPUT = ROOT / "tests" / "cases" / "yield_signoff.txt"

# Exactly representable in binary, so that two codes can sit at exactly equal distances.
EXACT_TARGET = 2.0 ** -23  # 119.2 nA
EXACT_STEP = 2.0 ** -30


def ideal(i_mid):
    return [i_mid * (48 + code) / 80 for code in range(LAST_CODE + 1)]


def made_up_laws():
    """DAC laws as 64 currents each: ideal, noisy and non-monotonic, stuck at either end, flat and tied."""
    rng = np.random.default_rng(11)
    laws = [ideal(i_mid) for i_mid in (60e-9, 71e-9, 100e-9, 110e-9, 119.2e-9, 150e-9, 173e-9, 250e-9)]
    for _ in range(40):
        law = np.array(ideal(rng.uniform(70e-9, 180e-9))) * (1 + rng.normal(0, 0.02, LAST_CODE + 1))
        if rng.random() < 0.5:
            dip = rng.integers(0, LAST_CODE + 1)
            law[dip:dip + 4] *= 0.9
        laws.append(np.clip(law, 12e-9, 0.9e-6).tolist())
    laws.append([30e-9] * (LAST_CODE + 1))  # never reaches the target
    laws.append([400e-9] * (LAST_CODE + 1))  # always above it
    laws.append([EXACT_TARGET] * (LAST_CODE + 1))  # exactly on it
    laws.append([EXACT_TARGET + (code - 20.5) * 2 * EXACT_STEP for code in range(LAST_CODE + 1)])  # tie at 20, 21
    laws.append([EXACT_TARGET + EXACT_STEP * (-1) ** code for code in range(LAST_CODE + 1)])  # tie everywhere
    laws.append([EXACT_TARGET + (code - 30) * EXACT_STEP for code in range(LAST_CODE + 1)])  # exact hit at 30
    return laws


# LOCK-STEP SEARCH

@pytest.mark.parametrize("target", [TARGET, EXACT_TARGET])
def test_lockstep_matches_search(target):
    laws = made_up_laws()
    parts = [(law, start) for law in laws for start in range(0, LAST_CODE + 1, 3)] + [(law, LAST_CODE) for law in laws]
    starts = {index: start for index, (_, start) in enumerate(parts)}
    calls = []

    def measure(codes):
        calls.append(dict(codes))
        return {part: parts[part][0][code] for part, code in codes.items()}

    found = lockstep_search(measure, starts, target)
    assert set(found) == set(starts)
    for part, (law, start) in enumerate(parts):
        expected = search(lambda code: law[code], start, target)
        assert found[part] == expected, f"part {part} from code {start}"

    # one call a step, every part in it at most once, in its own order of codes
    assert len(calls) == max(len(result.steps) for result in found.values())
    for part, result in found.items():
        assert [call[part] for call in calls if part in call] == [code for code, _ in result.steps]


def test_lockstep_covers_both_limits_and_ties():
    laws = made_up_laws()
    stuck_low, stuck_high, flat, tied = ideal(60e-9), ideal(250e-9), laws[-4], laws[-3]
    found = lockstep_search(lambda codes: {part: [stuck_low, stuck_high, tied][part][code] for part, code in codes.items()},
                            {0: 40, 1: 10, 2: 25}, EXACT_TARGET)
    assert (found[0].code, found[0].at_limit) == (LAST_CODE, True)
    assert (found[1].code, found[1].at_limit) == (0, True)
    assert [code for code, _ in found[2].steps] == [25, 24, 23, 22, 21, 20]
    assert found[2].code == 21  # the first of the two equal errors that the walk met
    assert lockstep_search(lambda codes: {0: flat[codes[0]]}, {0: 17}, EXACT_TARGET)[0].steps == [(17, EXACT_TARGET)]


@pytest.mark.parametrize("garbled", [math.nan, None, -100e-9, 5e-9, "100n"])
def test_lockstep_rejects_garbled_current(garbled):
    def measure(codes):
        return {part: garbled if part == 3 else 100e-9 * (48 + code) / 80 for part, code in codes.items()}

    with pytest.raises(ValueError, match="part 3"):
        lockstep_search(measure, {part: 32 for part in range(5)})


def test_lockstep_rejects_lost_part_and_bad_start():
    with pytest.raises(ValueError, match="currents came back"):
        lockstep_search(lambda codes: {0: 100e-9}, {0: 30, 1: 30})
    with pytest.raises(ValueError, match="outside"):
        lockstep_search(lambda codes: {}, {0: 64})


def test_trim_parts_is_the_product_procedure():
    rng = np.random.default_rng(3)
    laws = {part: ideal(rng.uniform(75e-9, 140e-9)) for part in range(30)}
    slopes = {part: (rng.normal(0, 5e-4), rng.normal(0, 0.01), rng.normal(1, 0.01)) for part in laws}
    calls = []

    def current(part, code, condition, number):
        tc, line, ratio = slopes[part]
        return (laws[part][code] * (1 + tc * (condition.temp - 27)) * (1 + line * (condition.vdd - 1.8))
                * (ratio if number == 1 else 2 - ratio))

    def outputs(codes, condition):
        calls.append(condition)
        return {part: (current(part, code, condition, 1), current(part, code, condition, 2)) for part, code in codes.items()}

    trims = trim_parts(outputs, list(laws))
    for part in laws:
        mean = lambda code: (current(part, code, TRIM_POINT, 1) + current(part, code, TRIM_POINT, 2)) / 2
        estimate, clamped = estimate_code(mean(MID_CODE))
        found = search(mean, estimate)
        records = [(condition, f"IOUT{number}", current(part, found.code, condition, number))
                   for condition in CHECKS for number in (1, 2)]
        assert trims[part].search == found
        assert (trims[part].estimate, trims[part].clamped) == (estimate, clamped)
        assert (trims[part].error_pct, trims[part].error_signed_pct, trims[part].place) == worst_error(records)
    steps = max(len(trim.search.steps) for trim in trims.values())
    assert len(calls) == 1 + steps + len(CHECKS)
    assert calls[-len(CHECKS):] == CHECKS


# PARAMETER SETS

def test_read_sets():
    sets = read_sets(SETS)
    assert set(sets) == set(CORNERS)
    for rows in sets.values():
        assert rows.shape == (40, len(PARAMETERS))
        assert np.all(rows[:, PARAMETERS.index("i0")] > 40e-9)


def test_sets_survive_a_round_trip(tmp_path):
    sets = read_sets(SETS)
    write_sets(tmp_path / "sets.csv", {corner: dict(enumerate(rows.tolist(), 1)) for corner, rows in sets.items()})
    again = read_sets(tmp_path / "sets.csv")
    for corner in sets:
        np.testing.assert_allclose(again[corner], sets[corner], rtol=1e-11)


def test_missing_sets_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="no such parameter file"):
        read_sets(tmp_path / "nosuch.csv")


def garble(line_number, change):
    lines = SETS.read_text().splitlines()
    lines[line_number] = change(lines[line_number])
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize(
    "text, message",
    [
        (lambda: "", "header"),
        (lambda: garble(0, lambda line: line.replace(",vs", "")), "header"),
        (lambda: garble(5, lambda line: line.rsplit(",", 1)[0]), "fields"),
        (lambda: garble(5, lambda line: line.replace(line.split(",")[2], "nan", 1)), "is nan"),
        (lambda: garble(5, lambda line: line.replace(line.split(",")[2], "53.8n", 1)), "not a number"),
        (lambda: garble(5, lambda line: line.replace(line.split(",")[2], "", 1)), "not a number"),
        (lambda: garble(5, lambda line: "typical" + line[line.index(","):]), "unknown corner"),
        (lambda: garble(5, lambda line: line.replace(line.split(",")[1], "x", 1)), "whole number"),
        (lambda: garble(5, lambda line: ",".join([line.split(",")[0], "1", *line.split(",")[2:]])), "twice"),
        (lambda: "\n".join(SETS.read_text().splitlines()[:8]) + "\n", "at least"),
        (lambda: SETS.read_text().splitlines()[0] + "\n", "no parameter sets"),
    ],
)
def test_garbled_sets_fail(tmp_path, text, message):
    path = tmp_path / "sets.csv"
    path.write_text(text())
    with pytest.raises(ValueError, match=message):
        read_sets(path)


# DRAW

def synthetic_sets(count=40):
    """Sets with the core's strong correlations and every block's parameters moving."""
    rng = np.random.default_rng(21)
    sets = np.empty((count, len(PARAMETERS)))
    nominal = dict(i0=54e-9, a1=-1.2e-4, a2=4e-6, s=1.6e-3, gain=2.0, wf=48.0, w0=1.0, w1=2.0, w2=4.0, w3=8.0,
                   w4=16.0, w5=32.0, vtrip=0.61, vs=4.4e-4, r1=1.0, r2=1.0, g=8.9e-4, vk=0.047, iq0=485e-9, q1=5e-5)
    offset = rng.normal(size=count)
    for index, name in enumerate(PARAMETERS):
        sets[:, index] = nominal[name] * (1 + 0.01 * rng.normal(size=count))
    sets[:, PARAMETERS.index("i0")] = 54e-9 * (1 + 0.02 * offset)
    sets[:, PARAMETERS.index("a1")] = -1.2e-4 - 7.5e-5 * offset + 1e-5 * rng.normal(size=count)
    sets[:, PARAMETERS.index("wf")] = 48.0
    return sets


def block_of(name):
    return next(block for block, names in BLOCKS.items() if name in names)


def test_blocks_hold_every_parameter_once():
    named = [name for names in BLOCKS.values() for name in names]
    assert sorted(named) == sorted(PARAMETERS)


@pytest.mark.parametrize("source", ["synthetic", *CORNERS])
def test_draw_reproduces_mean_and_covariance(source):
    sets = synthetic_sets() if source == "synthetic" else read_sets(SETS)[source]
    count = 20000
    parts = draw_parts(sets, count, np.random.default_rng(1))
    assert parts.shape == (count, len(PARAMETERS))

    mean = sets.mean(axis=0)
    covariance = np.cov(sets, rowvar=False)
    spread = np.sqrt(np.diag(covariance))
    drawn_mean = parts.mean(axis=0)
    drawn_covariance = np.cov(parts, rowvar=False)
    for i, name in enumerate(PARAMETERS):
        if spread[i] == 0:
            assert np.all(parts[:, i] == mean[i]), name
            continue
        assert abs(drawn_mean[i] - mean[i]) < 4.5 * spread[i] / math.sqrt(count), name
        for j, other in enumerate(PARAMETERS):
            if spread[j] == 0:
                continue
            if block_of(name) == block_of(other):
                # standard error of a sample covariance from a normal
                error = math.sqrt((covariance[i, i] * covariance[j, j] + covariance[i, j] ** 2) / count)
                assert abs(drawn_covariance[i, j] - covariance[i, j]) < 4.5 * error, (name, other)
            else:
                correlation = drawn_covariance[i, j] / math.sqrt(drawn_covariance[i, i] * drawn_covariance[j, j])
                assert abs(correlation) < 4.5 / math.sqrt(count), (name, other)

    i0, a1 = PARAMETERS.index("i0"), PARAMETERS.index("a1")
    assert np.corrcoef(parts[:, i0], parts[:, a1])[0, 1] < -0.95


def test_draw_is_fixed_by_its_seed():
    sets = synthetic_sets()
    first = draw_parts(sets, 100, np.random.default_rng(7))
    np.testing.assert_array_equal(first, draw_parts(sets, 100, np.random.default_rng(7)))
    assert not np.array_equal(first, draw_parts(sets, 100, np.random.default_rng(8)))


def test_draw_refuses_parts_outside_the_model():
    sets = synthetic_sets()
    sets[:, PARAMETERS.index("vs")] = np.linspace(-1e-3, 1e-3, len(sets))
    with pytest.raises(ValueError, match="vs outside"):
        draw_parts(sets, 1000, np.random.default_rng(1))
    with pytest.raises(ValueError, match="columns expected"):
        draw_parts(sets[:, :-1], 10, np.random.default_rng(1))


# MODEL ERROR

def test_model_error_from_signoff():
    errors = parse_model_error(SIGNOFF_OUTPUT.read_text(), list(CORNERS))
    assert set(errors) == set(CORNERS)
    assert all(0 < error < 2 for error in errors.values())


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text + "model tt failed: no operating point\n", "unparsed"),
        (lambda text: text + "note: something\n", "unparsed"),
        (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("model tt")), "no model error at tt"),
        (lambda text: text + text.splitlines()[0] + "\n", "twice"),
        (lambda text: text.replace("error_pct=", "error_pct=x", 1), "not a number"),
        (lambda text: text.replace(" error_pct=", " err=", 1), "no error_pct"),
        (lambda text: text.replace("error_pct=", "error_pct=-", 1), "not between"),
        (lambda text: text.replace("model tt", "model nokit", 1), "not asked for"),
        (lambda text: "", "no model error"),
    ],
)
def test_garbled_signoff_output_fails(change, message):
    with pytest.raises(ValueError, match=message):
        parse_model_error(change(SIGNOFF_OUTPUT.read_text()), list(CORNERS))


# SUMMARY

@pytest.mark.parametrize("signed, index", [([1.0, -3.0], 1), ([-3.0, 1.0], 0), ([3.0, -1.0], 0), ([-1.0, 3.0], 1)])
def test_worst_part_in_both_orders(signed, index):
    assert worst_part(signed) == index


@pytest.mark.parametrize("signed", [[], [1.0, math.nan]])
def test_worst_part_rejects_garbled(signed):
    with pytest.raises(ValueError):
        worst_part(signed)


def test_summary_counts_against_both_limits():
    results = {
        "error_pct": np.array([1.0, 4.9, 5.0, 5.2]),
        "error_signed_pct": np.array([-1.0, 4.9, -5.0, 5.2]),
        "code": np.array([20, 0, 33, 63]),
        "at_limit": np.array([False, True, False, True]),
        "mid_current": np.array([100e-9, 102e-9, 98e-9, 100e-9]),
        "search_steps": np.array([2, 2, 3, 2]),
        "place": np.array(["IOUT1 at 0 C 1.98 V"] * 4),
    }
    figures = summary(results, 0.2)
    assert (figures["within"], figures["within_tight"]) == (3, 1)
    assert figures["tight_limit"] == pytest.approx(4.8)
    assert figures["worst"] == 5.2
    assert (figures["lowest_code"], figures["highest_code"], figures["at_limit"]) == (0, 63, 2)


def test_histogram_bins(tmp_path):
    edges, counts = histogram({"tt": [-0.1, 0.1, 0.3, 1.24], "fast_hot": [-2.0, 0.0]})
    assert edges[0] == -2.0 and edges[-1] == 1.25
    np.testing.assert_allclose(np.diff(edges), BIN_PCT)
    assert counts["tt"].sum() == 4 and counts["fast_hot"].sum() == 2
    assert counts["tt"][list(edges).index(-0.25)] == 1
    assert counts["fast_hot"][0] == 1

    write_table(tmp_path / "yield.csv", edges, counts)
    lines = (tmp_path / "yield.csv").read_text().splitlines()
    assert lines[0] == "corner,error_low_pct,error_high_pct,parts"
    assert "tt,1.00,1.25,1" in lines
    assert len(lines) == 1 + 2 * (len(edges) - 1)
    with pytest.raises(ValueError):
        histogram({"tt": [math.nan]})


# MODEL PARTS IN NGSPICE

def test_parts_deck_matches_the_model_equation(tmp_path):
    sets = read_sets(SETS)
    parts = {0: sets["tt"][3], 1: sets["slow_cold"][17], 2: sets["fast_hot"][39]}
    with open(tmp_path / "spice.log", "w") as log:
        bench = PartsBench(parts, log)
        for condition in (Condition(0, 1.62), Condition(27, 1.8), Condition(70, 1.98)):
            codes = {0: 0, 1: 37, 2: LAST_CODE}
            currents = bench.outputs(codes, condition)
            for part, code in codes.items():
                values = bench.parameters[part]
                assert list(values.values()) == pytest.approx(list(parts[part]), rel=1e-8)
                for number in (1, 2):
                    expected = model_current(values, condition.temp, condition.vdd, code, OUTPUT_VOLTAGE, number)
                    assert currents[part][number - 1] == pytest.approx(expected, rel=1e-9)
    assert bench.ops == 3


def test_trim_chunk_in_ngspice_matches_the_equation(tmp_path):
    sets = read_sets(SETS)["tt"][:4]
    columns, ops = trim_chunk("tt", 100, sets, tmp_path / "chunk")

    def outputs(codes, condition):
        return {part: tuple(model_current(dict(zip(PARAMETERS, sets[part - 100])), condition.temp, condition.vdd,
                                          code, OUTPUT_VOLTAGE, number) for number in (1, 2))
                for part, code in codes.items()}

    trims = trim_parts(outputs, [100, 101, 102, 103])
    assert list(columns["part"]) == [100, 101, 102, 103]
    assert list(columns["code"]) == [trims[part].search.code for part in trims]
    # the model cards carry nine digits
    np.testing.assert_allclose(columns["error_signed_pct"], [trims[part].error_signed_pct for part in trims], atol=1e-5)
    assert ops == max(len(trim.search.steps) for trim in trims.values()) + 1 + len(CHECKS)


def test_parts_need_every_parameter_and_the_model(tmp_path):
    values = read_sets(SETS)["tt"][0]
    with open(tmp_path / "spice.log", "w") as log:
        with pytest.raises(ValueError, match="missing"):
            PartsBench({0: values[:-1]}, log)
        with pytest.raises(FileNotFoundError):
            PartsBench({0: values}, log, osdi=tmp_path / "nosuch.osdi")


# TRANSISTORS FROM THE SIGN-OFF RUN

SAMPLES = {  # sample: signed worst error %, code, mid-code output nA
    1: (1.2431, 30, 102.6244),
    2: (-1.9012, 24, 111.0),
    3: (0.4332, 27, 106.5),
}


def signoff_run(folder, samples=SAMPLES, verdict="PASS"):
    """A whole sign-off run's report, values and trim logs, as signoff and bench/trim.py write them."""
    (folder / "spec").mkdir(parents=True)
    report = {"name": "smidge_bias", "verdict": verdict, "not_run": [], "figures": {},
              "checks": {"spec": {"items": [{"name": "accuracy", "status": "pass"}]}}}
    (folder / "report.json").write_text(json.dumps(report))
    rows = ["row,where,value,unit,netlist", "accuracy,tt,0.57,%,schematic"]
    for sample, (error, code, mid) in samples.items():
        rows.append(f"accuracy_mismatch,tt sample {sample},{abs(error):.4f},%,schematic")
        run = folder / "spec" / "trim" / f"tt_sample_{sample}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"error_pct = {abs(error):.4f}\nerror_signed_pct = {error:.4f}\n"
                                         f"trim_code = {code}\nmid_na = {mid:.4f}\n")
        (run / "header.spice").write_text(f"* tt sample {sample}\n.option seed={sample} method=gear\n.temp 27\n")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def test_transistor_check_known_answer(tmp_path):
    check = transistor_check(signoff_run(tmp_path / "run"))
    mids = np.array([mid for _, _, mid in SAMPLES.values()])
    assert (check["worst"], check["worst_sample"]) == (-1.9012, 2)
    assert check["untrimmed_spread"] == pytest.approx(mids.std(ddof=1) / mids.mean() * 100)
    assert (check["lowest_code"], check["highest_code"], check["at_limit"]) == (24, 30, 0)
    assert (check["samples"], check["seeds"], check["verdict"]) == (3, "1 to 3", "PASS")
    assert check["command"] == "signoff run signoff/smidge_bias.toml"


def test_transistor_column_names_its_run(tmp_path):
    check = transistor_check(signoff_run(tmp_path / "run", {**SAMPLES, 4: (0.9, 63, 70.0)}))
    model = {"worst": 2.38, "untrimmed_spread": 1.89, "lowest_code": 21, "highest_code": 32, "at_limit": 0,
             "parts": 10000}
    lines = transistor_lines(check, model, 10000)
    assert lines[0] == "| Figure at tt | Model, 10,000 parts | Transistors, 4 samples of `signoff run signoff/smidge_bias.toml` |"
    assert lines[2] == "| Worst error after trim | +2.38% | -1.90% (sample 2) |"
    assert lines[4] == "| Codes used | 21 to 32 | 24 to 63 |"
    assert lines[5] == "| At a range limit | 0 of 10,000 | 1 of 4 |"


def test_transistor_check_needs_the_run(tmp_path):
    with pytest.raises(ValueError, match="make yield"):
        transistor_check(tmp_path / "nosuch")


@pytest.mark.parametrize(
    "garble, message",
    [
        (lambda run: (run / "spec/trim/tt_sample_2/command.log").write_text("error_pct = 1.9012\n"), "no error_signed_pct"),
        (lambda run: (run / "spec/trim/tt_sample_3/command.log").write_text(
            "error_pct = 0.5\nerror_signed_pct = 0.5\ntrim_code = 27\nmid_na = 106.5\n"), "where the row has"),
        (lambda run: (run / "spec/trim/tt_sample_1/header.spice").write_text("* no seed\n"), "no mismatch seed"),
        (lambda run: (run / "spec/values.csv").write_text(
            (run / "spec/values.csv").read_text().replace("tt sample 3", "fast_hot sample 3")), "tt sample"),
        (lambda run: (run / "spec/values.csv").write_text("row,where,value,unit,netlist\naccuracy,tt,0.5,%,schematic\n"),
         "no accuracy_mismatch"),
        (lambda run: (run / "report.json").write_text(json.dumps({"name": "smidge_core", "verdict": "PASS", "figures": {},
                                                                 "checks": {"spec": {"items": []}}})), "smidge_core"),
    ],
)
def test_garbled_run_fails(tmp_path, garble, message):
    run = signoff_run(tmp_path / "run")
    garble(run)
    with pytest.raises(ValueError, match=message):
        transistor_check(run)
