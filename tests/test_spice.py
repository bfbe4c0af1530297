import os
import subprocess
import sys
import textwrap
from pathlib import Path

import pytest

from smidge.spice import Spice, SpiceError
from smidge.trim import header_lines

ROOT = Path(__file__).resolve().parents[1]
DIVIDER = ["divider", "V1 a 0 1.8", "R1 a b 1k", "R2 b 0 2k tc1=0.01", ".end"]


def test_divider_operating_point():
    spice = Spice()
    spice.load(DIVIDER)
    spice.op()
    assert spice.value("v(b)") == pytest.approx(1.2, rel=1e-9)
    assert spice.value("i(V1)") == pytest.approx(-0.6e-3, rel=1e-9)
    assert not spice.transient_op
    assert any("Circuit: divider" in line for line in spice.lines)


def test_alter_and_temperature():
    spice = Spice()
    spice.load(DIVIDER)
    spice.alter("V1", 3.6)
    spice.op()
    assert spice.value("b") == pytest.approx(2.4, rel=1e-9)

    # R2 doubles at 127 C
    spice.temperature(127)
    spice.op()
    assert spice.value("b") == pytest.approx(3.6 * 4 / 5, rel=1e-9)


def test_log_receives_output(tmp_path):
    with open(tmp_path / "spice.log", "w") as log:
        spice = Spice(log)
        spice.load(DIVIDER)
        spice.op()
    assert "Circuit: divider" in (tmp_path / "spice.log").read_text()


def test_missing_vector_fails():
    spice = Spice()
    spice.load(DIVIDER)
    spice.op()
    with pytest.raises(SpiceError, match="missing"):
        spice.vector("nosuch")
    with pytest.raises(SpiceError):
        spice.command("print nosuch")


def test_bad_commands_fail():
    spice = Spice()
    spice.load(DIVIDER)
    with pytest.raises(SpiceError, match="no such device"):
        spice.alter("VX", 1.0)
    with pytest.raises(SpiceError, match="no such command"):
        spice.command("frobnicate")


def test_failed_load_leaves_no_circuit():
    spice = Spice()
    spice.load(DIVIDER)
    with pytest.raises(SpiceError, match="unknown subckt"):
        spice.load(["bad", "V1 a 0 1", "X1 a b nosuchcell", ".end"])
    with pytest.raises(SpiceError):
        spice.op()


def test_failed_op_fails():
    spice = Spice()
    spice.load([
        "stiff diodes",
        "V1 a 0 50",
        "D1 a b steep",
        "D2 b 0 steep",
        ".model steep d is=1e-30 n=0.5",
        ".option itl1=3 gminsteps=0 srcsteps=0",
        ".end",
    ])
    with pytest.raises(SpiceError):
        spice.op()


def test_unrecoverable_error_fails():
    # ngspice stays unusable after this error, so it runs in a process of its own
    script = textwrap.dedent(
        """
        import sys
        sys.path.insert(0, sys.argv[1])
        from smidge.spice import Spice, SpiceError
        spice = Spice()
        try:
            spice.load(["bad", "V1 a 0 1", "R1 a 0 {undefined}", ".end"])
        except SpiceError:
            pass
        else:
            sys.exit("load passed")
        try:
            spice.op()
        except SpiceError:
            sys.exit(0)
        sys.exit("op passed")
        """
    )
    completed = subprocess.run([sys.executable, "-c", script, str(ROOT)], capture_output=True, text=True)
    assert completed.returncode == 0, completed.stderr


# x = 0 is an unstable state, which Newton's method finds from 0 V and a transient leaves
LATCH = [
    "latch",
    "R1 x 0 1k",
    "B1 0 x I = 2e-3 * tanh(v(x) / 0.1)",
    "I1 0 x 1n",
    "C1 x 0 1u",
    ".end",
]


def test_checked_runs_again_from_a_transient(tmp_path):
    spice = Spice()
    spice.load(LATCH)

    def check():
        if spice.value("v(x)") < 1:
            raise SpiceError(f"x is {spice.value('v(x)'):.3g} V")

    spice.checked("op", check)
    assert spice.value("v(x)") == pytest.approx(2.0, rel=1e-3)
    assert spice.transient_op
    assert any(line.startswith("# op: x is -5.26e-08 V; again from a transient") for line in spice.lines)

    # the next analysis starts with Newton's method again
    spice.op()
    assert abs(spice.value("v(x)")) < 1e-3


def test_checked_fails_when_the_transient_does():
    spice = Spice()
    spice.load(LATCH)

    def check():
        raise SpiceError("never right")

    with pytest.raises(SpiceError, match="never right"):
        spice.checked("op", check)
    assert spice.transient_op


# DC level 0.3 V, waveform from 1.8 V
WAVEFORM = ["waveform", "V1 a 0 DC 0.3 PWL(0 1.8 50u 1.8 50.01u 0 1m 0)", "R1 a 0 1k", "C1 a 0 1p", ".end"]


def test_transient_operating_point_takes_the_waveform_at_time_0():
    spice = Spice()
    spice.load(WAVEFORM)
    spice.op()
    assert spice.value("v(a)") == pytest.approx(0.3, rel=1e-9)

    spice.command("optran 0 0 0 10u 10m 0")
    spice.op()
    assert spice.transient_op
    assert spice.value("v(a)") == pytest.approx(1.8, rel=1e-6)

    # the benches hold a waveform at its DC level for their operating points
    spice.command("alter @v1[pwl] = [ 0 0.3 1 0.3 ]")
    spice.op()
    assert spice.value("v(a)") == pytest.approx(0.3, rel=1e-6)


def test_waveform_put_back_through_text():
    spice = Spice()
    spice.load(WAVEFORM)
    spice.command("let wave = @v1[pwl]")
    spice.command("set points = ( $&wave )")
    spice.command("alter @v1[pwl] = [ 0 0.3 1 0.3 ]")
    assert len(spice.vector("@v1[pwl]")) == 4
    spice.command("alter @v1[pwl] = [ $points ]")
    assert spice.vector("@v1[pwl]") == pytest.approx([0, 1.8, 50e-6, 1.8, 50.01e-6, 0, 1e-3, 0], abs=1e-15)


def test_reset_drops_the_optran_setting():
    spice = Spice()
    spice.load(LATCH)
    spice.command("optran 0 0 0 10u 10m 0")
    spice.command("reset")
    spice.op()
    assert not spice.transient_op
    assert abs(spice.value("v(x)")) < 1e-3


# BENCH CHECKS ON THE STAND-IN
# The stand-in holds SN high and its outputs low under 30 nA of mid-code current, as the macro
# does in its zero-current state.

@pytest.mark.parametrize("bench", ["dc", "supply", "code_step"])
@pytest.mark.parametrize("imid, running", [(110e-9, True), (20e-9, False)])
def test_bench_voids_a_run_off_the_running_state(tmp_path, bench, imid, running):
    header = header_lines("tt", None, os.environ["PDK_ROOT"]) + [f".param imid={imid}"]
    stand_in = ROOT / "tests" / "cases" / "standin_bias.spice"
    deck = (ROOT / "bench" / f"{bench}.sp").read_text()
    deck = deck.replace(".include $ROOT/circuit/smidge_bias_wired.spice", "\n".join(header + [f".include {stand_in}"]))
    (tmp_path / "run.sp").write_text(deck)
    completed = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    printed = completed.stdout + completed.stderr
    assert ("Error: not the running state" in printed) != running
    if running:
        assert "Error" not in printed
    assert "Transient op started" in printed
