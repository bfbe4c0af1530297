import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from smidge.measure import INJECTION_LIMIT, OP_AGREEMENT, SN_LIMIT, error_pct, settle_us  # noqa: E402
from smidge.spice import SpiceError  # noqa: E402
from smidge.trim import (  # noqa: E402
    BITS, FIXED_UNITS, LOAD_VDD, METHOD, TOP_LEVEL, TRIM_VDD, Condition, TrimBench, load_device, trim_search,
)

RAMP = 100e-6
LATE_CODE = 200e-6
EDGE = 10e-9
STOP = 3e-3
STEP = 2e-6
CORE_UNITS = 40
INJECTION = ("i(VRIG)", "i(VRIC)")
INJECTION_SECTIONS = 8
SN = "v(xdut.xstartup.sn)"


def pin_wave(level, late):
    """PWL of a trim pin: with the supply ramp, or held at 0 V until the code is loaded."""
    if late:
        return f"[ 0 0 {LATE_CODE} 0 {LATE_CODE + EDGE} {level} ]"
    return f"[ 0 0 {RAMP} {level} ]"


def chip_deck(includes):
    deck = ["smidge_bias whole macro", METHOD]
    deck += [f".include {Path(path).resolve()}" for path in includes]

    # SUPPLY AND TRIM PINS
    # High pins follow the supply ramp, so the code is valid before VDD reaches 1.62 V.
    deck += ["", f"VDD VDD 0 DC {TRIM_VDD} PWL(0 0 {RAMP} {TRIM_VDD})"]
    for bit in range(BITS):
        deck += [f"VT{bit} TS{bit} 0 DC 0 PWL(0 0 {RAMP} 0)", f"RT{bit} TS{bit} T{bit} 1k"]
    pins = " ".join(f"T{bit}" for bit in range(BITS))
    deck += ["", f"XDUT VDD 0 PD {pins} IOUT1 IOUT2 smidge_bias", "RPD PD 0 1k", ""]
    for number in (1, 2):
        deck += [load_device(f"LOAD{number}", f"IOUT{number}", f"LOAD{number}"), f"VLOAD{number} LOAD{number} 0 {LOAD_VDD}"]

    # INJECTION REPLICA
    # The injection chains sit inside the drawn start-up, where no device probe reaches, so
    # copies of them with gates and drains on copies of SN, PG and PC carry the injection current.
    deck += ["", "ESN SNC 0 xdut.xstartup.sn 0 1", "EPG PGC 0 xdut.pg 0 1", "EPC PCC 0 xdut.pc 0 1"]
    for name, node in (("RIG", "PGC"), ("RIC", "PCC")):
        nets = [f"{name}{index}" for index in range(INJECTION_SECTIONS)] + ["0"]
        deck.append(f"V{name} {node} {nets[0]} 0")
        deck += [f"X{name}{index} {nets[index]} SNC {nets[index + 1]} 0 sky130_fd_pr__nfet_01v8 W=0.5 L=20"
                 " ad=0.145 as=0.145 pd=1.58 ps=1.58" for index in range(INJECTION_SECTIONS)]
    saves = ["i(VLOAD1)", "i(VLOAD2)", "i(VDD)", SN, *INJECTION]
    deck += ["", ".save " + " ".join(saves), ".end"]
    return deck


class ChipBench(TrimBench):
    def __init__(self, includes, log):
        super().__init__(includes, log, chip_deck)

    def set(self, code, condition):
        # A transient operating point takes each source's value at time 0, not its DC value, so
        # every waveform is held at its DC level for the operating points. The ramp sets its own.
        super().set(code, condition)
        self.spice.command(f"alter @VDD[pwl] = [ 0 {condition.vdd!r} 1 {condition.vdd!r} ]")
        for bit in range(BITS):
            level = condition.vdd if code >> bit & 1 else 0
            self.spice.command(f"alter @VT{bit}[pwl] = [ 0 {level!r} 1 {level!r} ]")

    def ramp(self, code, condition, late):
        """Both outputs (positive sinks) over a supply ramp, with the time, SN and injection."""
        self.set(code, condition)
        self.spice.command(f"alter @VDD[pwl] = [ 0 0 {RAMP} {condition.vdd} ]")
        for bit in range(BITS):
            level = condition.vdd if code >> bit & 1 else 0
            self.spice.command(f"alter @VT{bit}[pwl] = {pin_wave(level, late)}")
        self.spice.command(f"tran {STEP} {STOP}")
        wave = {
            "time": self.spice.vector("time"),
            "outputs": [-self.spice.vector("i(VLOAD1)"), -self.spice.vector("i(VLOAD2)")],
            "sn": self.spice.vector(SN),
            "injection": sum(self.spice.vector(name) for name in INJECTION),
        }
        return wave


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 bench/chip.py")
    parser.add_argument("--late", action="store_true",
                        help=f"hold the trim pins at 0 V through the ramp and load the code at {LATE_CODE * 1e6:g} us")
    args = parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = Condition(float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    except (KeyError, ValueError) as missing:
        print(f"chip: {missing} is not set or not a number", file=sys.stderr)
        return 1

    try:
        with open(folder / "chip.log", "w") as log:
            bench = ChipBench([header, netlist, TOP_LEVEL], log)

            # TRIM AT 27 C AND 1.8 V
            code = trim_search(bench)[3].code
            log.write(f"# trim code {code}\n")

            # OPERATING POINT AT THE CORNER
            # Iref from the mirror ratios: a core branch holds 40 units, the DAC 48 + code
            expected = bench.outputs(code, corner)
            iref = sum(expected) / 2 * CORE_UNITS / (FIXED_UNITS + code)

            # RAMP
            wave = bench.ramp(code, corner, args.late)
            np.savetxt(folder / "chip.dat", np.column_stack(
                [wave["time"], *wave["outputs"], wave["sn"], wave["injection"]]), header="time i1 i2 sn injection")
            outputs = [float(output[-1]) for output in wave["outputs"]]
            sn, injection = float(wave["sn"][-1]), float(wave["injection"][-1])
            log.write(f"# end of ramp: IOUT1 {outputs[0]:.4e} A, IOUT2 {outputs[1]:.4e} A,"
                      f" SN {sn:.4g} V, injection {injection:.3e} A, Iref {iref:.4e} A\n")
            if sn > SN_LIMIT:
                raise SpiceError(f"SN ends at {sn:.3g} V, above {SN_LIMIT} V")
            if injection > INJECTION_LIMIT * iref:
                raise SpiceError(f"injection ends at {injection:.3g} A, above {INJECTION_LIMIT:.1%} of Iref")
            for number, (output, op) in enumerate(zip(outputs, expected), start=1):
                if abs(output - op) > OP_AGREEMENT * op:
                    raise SpiceError(f"IOUT{number} ends at {output:.4g} A, over 5% from its operating point {op:.4g} A")
            # refuses a waveform that rings from step to step
            settled = max(settle_us(wave["time"], output, op) for output, op in zip(wave["outputs"], expected))
            magnitude, signed, worst = error_pct(outputs)
            log.write(f"# settled within 10% at {settled:.0f} us; worst error {signed:+.3f}% on IOUT{worst + 1}\n")
    except (SpiceError, ValueError, OSError) as error:
        print(f"chip: {str(error).replace('=', ':')}", file=sys.stderr)
        return 1

    print(f"error_pct = {magnitude:.4f}")
    print(f"error_signed_pct = {signed:.4f}")
    print(f"settle_us = {settled:.1f}")
    print(f"chip_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
