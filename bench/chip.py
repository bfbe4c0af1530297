import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from smidge.measure import INJECTION_LIMIT, OP_AGREEMENT, SN_LIMIT, error_pct  # noqa: E402
from smidge.spice import SpiceError  # noqa: E402
from smidge.trim import (  # noqa: E402
    BITS, LOAD_VDD, METHOD, MID_CODE, TOP_LEVEL, TRIM_TEMP, TRIM_VDD, Condition, TrimBench, estimate_code,
    load_device, search, validate,
)

RAMP = 100e-6
STOP = 3e-3
STEP = 2e-6
INJECTION = ("xmig", "xmic")
IREF = "@m.xdut.xcore.xmny8.msky130_fd_pr__nfet_01v8[id]"


def device_current(name):
    return f"@m.xdut.xstartup.{name}.msky130_fd_pr__nfet_01v8[id]"


def chip_deck(includes):
    deck = ["smidge_bias whole macro", METHOD]
    deck += [f".include {Path(path).resolve()}" for path in includes]

    # SUPPLY AND TRIM PINS
    # DC values serve the operating points, the PWL the transient. High pins follow the
    # supply ramp, so the code is valid before VDD reaches 1.62 V.
    deck += ["", f"VDD VDD 0 DC {TRIM_VDD} PWL(0 0 {RAMP} {TRIM_VDD})"]
    for bit in range(BITS):
        deck += [f"VT{bit} TS{bit} 0 DC 0 PWL(0 0 {RAMP} 0)", f"RT{bit} TS{bit} T{bit} 1k"]
    pins = " ".join(f"T{bit}" for bit in range(BITS))
    deck += ["", f"XDUT VDD 0 {pins} IOUT1 IOUT2 smidge_bias", ""]
    for number in (1, 2):
        deck += [load_device(f"LOAD{number}", f"IOUT{number}", f"LOAD{number}"), f"VLOAD{number} LOAD{number} 0 {LOAD_VDD}"]
    saves = ["i(VLOAD1)", "i(VLOAD2)", "i(VDD)", "v(xdut.xstartup.sn)", IREF] + [device_current(name) for name in INJECTION]
    deck += ["", ".save " + " ".join(saves), ".end"]
    return deck


class ChipBench(TrimBench):
    def __init__(self, includes, log):
        super().__init__(includes, log, chip_deck)

    def ramp(self, code, condition):
        self.set(code, condition)
        self.spice.command(f"alter @VDD[pwl] = [ 0 0 {RAMP} {condition.vdd} ]")
        for bit in range(BITS):
            level = condition.vdd if code >> bit & 1 else 0
            self.spice.command(f"alter @VT{bit}[pwl] = [ 0 0 {RAMP} {level} ]")
        self.spice.command(f"tran {STEP} {STOP}")
        final = {name: float(self.spice.vector(name)[-1]) for name in ("i(VLOAD1)", "i(VLOAD2)", "v(xdut.xstartup.sn)")}
        final["injection"] = sum(float(self.spice.vector(device_current(name))[-1]) for name in INJECTION)
        return final


def main():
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
            trim_point = Condition(TRIM_TEMP, TRIM_VDD)
            mid = validate(sum(bench.outputs(MID_CODE, trim_point)) / 2, "mid-code current")
            estimate, _ = estimate_code(mid)
            code = search(lambda trial: sum(bench.outputs(trial, trim_point)) / 2, estimate).code
            log.write(f"# trim code {code}\n")

            # OPERATING POINT AT THE CORNER
            expected = bench.outputs(code, corner)
            iref = bench.spice.value(IREF)

            # RAMP
            final = bench.ramp(code, corner)
            outputs = [-final["i(VLOAD1)"], -final["i(VLOAD2)"]]
            log.write(f"# end of ramp: IOUT1 {outputs[0]:.4e} A, IOUT2 {outputs[1]:.4e} A,"
                      f" SN {final['v(xdut.xstartup.sn)']:.4g} V, injection {final['injection']:.3e} A, Iref {iref:.4e} A\n")
            if final["v(xdut.xstartup.sn)"] > SN_LIMIT:
                raise SpiceError(f"SN ends at {final['v(xdut.xstartup.sn)']:.3g} V, above {SN_LIMIT} V")
            if final["injection"] > INJECTION_LIMIT * iref:
                raise SpiceError(f"injection ends at {final['injection']:.3g} A, above 0.2% of Iref")
            for number, (output, op) in enumerate(zip(outputs, expected), start=1):
                if abs(output - op) > OP_AGREEMENT * op:
                    raise SpiceError(f"IOUT{number} ends at {output:.4g} A, over 5% from its operating point {op:.4g} A")
            magnitude, signed, worst = error_pct(outputs)
            log.write(f"# worst error {signed:+.3f}% on IOUT{worst + 1}\n")
    except (SpiceError, ValueError, OSError) as error:
        print(f"chip: {str(error).replace('=', ':')}", file=sys.stderr)
        return 1

    print(f"error_pct = {magnitude:.4f}")
    print(f"error_signed_pct = {signed:.4f}")
    print(f"chip_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
