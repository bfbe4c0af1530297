import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from smidge.model import BlockBench, extract_parameters, load_osdi, model_deck  # noqa: E402
from smidge.spice import Spice, SpiceError  # noqa: E402
from smidge.trim import OUTPUTS, TOP_LEVEL, TRIM_VDD, Condition, TrimBench, trim_search  # noqa: E402

# the model is judged between the block runs' temperatures as well as at them
TEMPERATURES = (0, 10, 20, 27, 40, 50, 60, 70)


def transistor_currents(header, netlist, conditions, log):
    """Trim the whole macro at 27 C and 1.8 V with the product procedure, then read both outputs."""
    bench = TrimBench([header, netlist, TOP_LEVEL], log)
    code = trim_search(bench)[3].code
    log.write(f"# transistors trimmed to code {code}\n")
    return code, {condition: bench.outputs(code, condition) for condition in conditions}


def model_currents(header, parameters, code, conditions, log):
    """The model with the same code, pins and loads as the transistors."""
    spice = Spice(log)
    load_osdi(spice)
    deck = model_deck(header, parameters, code)
    log.write("\n".join(deck) + "\n\n")
    bench = BlockBench(spice, deck)
    currents = {}
    for condition in conditions:
        bench.set(condition.temp, condition.vdd, code)
        values = bench.op(["i(VLOAD1)", "i(VLOAD2)"])
        currents[condition] = [-values["i(VLOAD1)"], -values["i(VLOAD2)"]]
        log.write(f"# model at {condition}: IOUT1 {currents[condition][0]:.4e} A, IOUT2 {currents[condition][1]:.4e} A\n")
    return currents


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner_vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set or not a number", file=sys.stderr)
        return 1

    supplies = sorted({TRIM_VDD, corner_vdd})
    conditions = [Condition(temp, vdd) for vdd in supplies for temp in TEMPERATURES]
    run = ", ".join(f"{name.lower()} {os.environ.get('SIGNOFF_' + name, 'unset')}" for name in ("CORNER", "SEED", "VDD"))
    try:
        with open(folder / "model.log", "w") as log:
            log.write(f"# signoff run: {run}\n")

            # BLOCK RUNS
            parameters = extract_parameters([header, netlist], log)
            (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=1) + "\n")

            # TRANSISTORS AND MODEL
            code, transistors = transistor_currents(header, netlist, conditions, log)
            model = model_currents(header, parameters, code, conditions, log)

            worst = None
            log.write(f"\n{'condition':<16} {'output':<6} {'transistors nA':>14} {'model nA':>9} {'error %':>8}\n")
            for condition in conditions:
                for output, measured, modelled in zip(OUTPUTS, transistors[condition], model[condition]):
                    error = (modelled - measured) / measured * 100
                    log.write(f"{str(condition):<16} {output:<6} {measured * 1e9:>14.3f} {modelled * 1e9:>9.3f} {error:>+8.3f}\n")
                    if worst is None or abs(error) > abs(worst[0]):
                        worst = (error, condition, output)
            log.write(f"\nWorst model error {worst[0]:+.3f}% on {worst[2]} at {worst[1]}\n")
    except (SpiceError, ValueError, OSError) as error:
        print(f"model: {str(error).replace('=', ':')}", file=sys.stderr)
        return 1

    print(f"error_pct = {abs(worst[0]):.4f}")
    print(f"error_signed_pct = {worst[0]:.4f}")
    print(f"model_code = {code}")
    print(f"i0_na = {parameters['i0'] * 1e9:.3f}")
    print(f"gain = {parameters['gain']:.5f}")
    print(f"tc1_ppm = {parameters['a1'] * 1e6:.2f}")
    print(f"vtrip_v = {parameters['vtrip']:.4f}")
    print(f"iq0_na = {parameters['iq0'] * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
