import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import reduce  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_parallel_units_merge_with_drain_and_source_in_either_order():
    text, before, after = reduce.merge_parallel((CASES / "extracted_parallel.spice").read_text())
    assert (before, after) == (6, 4)
    merged = devices(text)
    assert merged[0][:6] == ["X0", "n1", "PG", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert merged[0][-2:] == ["m=3", "mult=3"]
    # junction areas stay per unit, because m multiplies them
    assert "ad=0.232" in merged[0]


def test_other_lengths_and_capacitors_are_kept():
    text, _, _ = reduce.merge_parallel((CASES / "extracted_parallel.spice").read_text())
    merged = devices(text)
    assert [device[0] for device in merged] == ["X0", "X3", "X4", "X5"]
    assert not any(field.startswith("m=") for field in merged[1])
    assert "C0 PG VSS 12.5f" in text and "C1 n1 VDD 0.31f" in text
    assert text.splitlines()[0].startswith(".subckt") and text.splitlines()[-1] == ".ends"


def test_existing_m_adds_up():
    text, before, after = reduce.merge_parallel(
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 m=2\n"
        "X1 b g a VSS sky130_fd_pr__nfet_01v8 w=1 l=20\n"
    )
    assert (before, after) == (3, 1)
    assert devices(text)[0][-2:] == ["m=3", "mult=3"]


@pytest.mark.parametrize(
    "line",
    [
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 w=1\n",  # no length
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 w=1 l=twenty\n",  # not a number
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 mult=2\n",  # mult already set
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 w=1 l=20 stray\n",  # not a parameter
        "+ w=1 l=20\n",  # continuation with nothing before it
    ],
)
def test_garbled_devices_fail(line):
    with pytest.raises(reduce.NetlistError):
        reduce.merge_parallel(line)


def test_command_line(tmp_path, capsys):
    target = tmp_path / "out" / "cell.spice"
    assert reduce.main([str(CASES / "extracted_parallel.spice"), str(target)]) == 0
    assert target.read_text().startswith("* extracted_parallel.spice with identical parallel devices merged")
    assert reduce.main([str(tmp_path / "missing.spice"), str(target)]) != 0
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A\n.ends\n")
    assert reduce.main([str(empty), str(target)]) != 0


def test_junctions_are_the_mean_of_the_units_on_their_own_sides():
    text, _, _ = reduce.merge_parallel(
        "X0 a g b VSS sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.2 ps=2 w=1 l=20\n"
        "X1 b g a VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=6 as=0.3 ps=3 w=1 l=20\n"
    )
    fields = devices(text)[0]
    # drain a: 0.1 from X0 and 0.3 (the source of X1); source b: 0.2 and 0.6
    assert fields[6:10] == ["ad=0.2", "pd=2", "as=0.4", "ps=4"]
