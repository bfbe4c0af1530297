import argparse
import os
import sys
from pathlib import Path

from smidge.measure import box_tc_ppm, line_sensitivity
from smidge.spice import Spice, SpiceError
from smidge.trim import LEAF_CELLS, METHOD, ROOT, SN, TOP_LEVEL, check_running, header_lines

PROCESSES = ("tt", "ss", "ff", "sf", "fs")

# ngspice's HSPICE mode solves every point of a DC sweep from scratch, which this macro only
# passes with gmin stepping. An idle event-driven instance sends the sweeps through the XSPICE
# path instead, and that path starts each point from the last one. Only a sweep's first point
# starts afresh, from the transient operating point.
WARM_SWEEPS = ["Aevent idle event_hold", ".model event_hold d_pulldown"]

# A warm-started point stops as soon as it is within tolerance, and the line and temperature
# figures resolve a few pA, so the sweeps converge to 1 ppm and 0.1 pA.
SWEEP_TOLERANCES = ".option reltol=1e-6 abstol=1e-13"


def deck(includes, vdd):
    pins = [f"RT{bit} T{bit} 0 1k" for bit in range(5)] + ["RT5 T5 VDD 1k"]
    return [
        "smidge-bias output, line and temperature sweeps",
        METHOD,
        SWEEP_TOLERANCES,
        *(f".include {Path(path).resolve()}" for path in includes),
        f"Vdd VDD 0 {vdd}",
        "XDUT VDD 0 PD T0 T1 T2 T3 T4 T5 IOUT1 IOUT2 smidge_bias",
        "RPD PD 0 1k",
        *pins,
        "Vload1 VL1 0 1.8",
        "Vload2 VL2 0 1.8",
        "XL1 IOUT1 IOUT1 VL1 VL1 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XL2 IOUT2 IOUT2 VL2 VL2 sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        *WARM_SWEEPS,
        f".save i(vload1) i(vload2) {SN}",
        ".end",
    ]


def outputs(spice):
    return [-spice.vector(f"i(vload{number})") for number in (1, 2)]


def check_sweep(spice, scale, unit, sn):
    """Raise SpiceError at the first point of the current sweep or operating point off the running state."""
    currents = outputs(spice)
    levels = spice.vector(sn) if sn else [None] * len(currents[0])
    points = spice.vector(scale) if scale else [None]
    for index, point in enumerate(points):
        where = "the operating point" if point is None else f"{point:g} {unit}"
        check_running([current[index] for current in currents], levels[index], where)


def sweeps(spice, temp, vdd, sn=SN):
    """Both outputs at the operating point, over the supply and over temperature.

    sn names SN's vector, or is None for a circuit without the start-up.
    """
    spice.temperature(temp)
    spice.checked("op", lambda: check_sweep(spice, None, None, sn))
    point = outputs(spice)
    spice.checked("dc vdd 1.62 1.98 0.02", lambda: check_sweep(spice, "v-sweep", "V", sn))
    vdds, line = spice.vector("v-sweep"), outputs(spice)
    spice.alter("vdd", vdd)
    spice.checked("dc temp 0 70 5", lambda: check_sweep(spice, "temp-sweep", "C", sn))
    temps, temp_sweep = spice.vector("temp-sweep"), outputs(spice)
    return point, (vdds, line), (temps, temp_sweep)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m smidge.sim", description="Output current, line and temperature sweeps at mid code.")
    parser.add_argument("--corner", default="tt", choices=PROCESSES)
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--dir", default="build/sim")
    args = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("sim: PDK_ROOT is not set", file=sys.stderr)
        return 1
    folder = Path(args.dir) / f"{args.corner}_{args.temp:g}C_{args.vdd:g}V"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(header_lines(args.corner, None, pdk_root)[:-2]) + "\n")
    cells = [ROOT / "circuit" / f"{cell}.spice" for cell in LEAF_CELLS]
    lines = deck([header, *cells, TOP_LEVEL], args.vdd)
    (folder / "sim.sp").write_text("\n".join(lines) + "\n")

    with open(folder / "sim.log", "w") as log:
        try:
            spice = Spice(log)
            spice.load(lines)
            point, (vdds, line), (temps, temp) = sweeps(spice, args.temp, args.vdd)
        except SpiceError as error:
            log.write(f"\nFAILED: {error}\n")
            print(f"sim: {error}, see {folder / 'sim.log'}", file=sys.stderr)
            return 1

    print(f"smidge-bias at mid code, {args.corner}, {args.temp:g} C, {args.vdd:g} V (schematic)")
    print(f"  IOUT1 {point[0][0] * 1e9:8.2f} nA   IOUT2 {point[1][0] * 1e9:8.2f} nA")
    print(f"\nLine sweep at {args.temp:g} C")
    for index, vdd in enumerate(vdds):
        print(f"  {vdd:5.2f} V  {line[0][index] * 1e9:8.2f} nA  {line[1][index] * 1e9:8.2f} nA")
    box, slope = line_sensitivity(vdds, line[0], 1.8)
    print(f"  line sensitivity {box:.3f} %/V (signed slope {slope:+.3f} %/V)")
    print(f"\nTemperature sweep at {args.vdd:g} V")
    for index, celsius in enumerate(temps):
        print(f"  {celsius:5.1f} C  {temp[0][index] * 1e9:8.2f} nA  {temp[1][index] * 1e9:8.2f} nA")
    print(f"  box temperature coefficient {box_tc_ppm(temps, temp[0]):.1f} ppm/C")
    return 0


if __name__ == "__main__":
    sys.exit(main())
