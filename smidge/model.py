import math
from pathlib import Path

import numpy as np

from smidge.spice import Spice, SpiceError
from smidge.trim import BITS, FIXED_UNITS, LOAD_VDD, METHOD, MID_CODE, ROOT, RUNNING, load_device

OSDI = ROOT / "build" / "model" / "smidge_bias.osdi"
MODULE = "smidge_bias"

# model parameters in the order of model/smidge_bias.va
PARAMETERS = (
    "i0", "a1", "a2", "s",
    "gain", "wf", "w0", "w1", "w2", "w3", "w4", "w5", "vtrip", "vs",
    "r1", "r2", "g", "vk",
    "iq0", "q1",
)

REFERENCE_TEMP = 27
REFERENCE_VDD = 1.8
REFERENCE_VOUT = 1.0
CORE_TEMPS = (0, 27, 70)
CORE_SUPPLIES = (1.62, 1.98)
OUTPUT_LOW = 0.4
OUTPUT_HIGH = 1.98
KNEE_VOUT = 0.1
SUPPLY_TEMPS = (27, 70)
SWITCH_LOW = 0.1  # share of the bit's step
SWITCH_COARSE = 0.01  # V
SWITCH_FINE = (0.03, 0.0002)  # half span and step about the coarse trip, V
BRANCH_UNITS = 40

# An idle event-driven instance sends a DC sweep through the XSPICE path, which starts each
# point from the last one instead of from the junction voltages.
WARM_SWEEP = ["Aevent idle event_hold", ".model event_hold d_pulldown"]


# FITS

def temperature_fit(temps, currents, reference=REFERENCE_TEMP):
    """a1 and a2 of I(T) = I(ref) (1 + a1 dT + a2 dT^2), through at least three points."""
    temps = np.asarray(temps, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if temps.shape != currents.shape or len(temps) < 3:
        raise ValueError("a temperature fit needs at least three points")
    if len(set(temps.tolist())) != len(temps):
        raise ValueError("two points at one temperature")
    if np.any(currents <= 0) or not np.all(np.isfinite(currents)):
        raise ValueError("a current is not positive")
    c2, c1, c0 = np.polyfit(temps - reference, currents, 2)
    return c1 / c0, c2 / c0


def supply_slope(low, high, nominal, v_low=CORE_SUPPLIES[0], v_high=CORE_SUPPLIES[1]):
    """s of I(V) = I(1.8 V) (1 + s (V - 1.8)), from the ends of the range."""
    if min(low, high, nominal) <= 0:
        raise ValueError("a current is not positive")
    if v_high <= v_low:
        raise ValueError("the supply range has no span")
    return (high - low) / (nominal * (v_high - v_low))


def output_fit(low, high, v_low=OUTPUT_LOW, v_high=OUTPUT_HIGH, reference=REFERENCE_VOUT):
    """Amplitude and g of I(V) = A (1 + g (V - ref)) through two points."""
    if min(low, high) <= 0:
        raise ValueError("a current is not positive")
    if v_high <= v_low:
        raise ValueError("the output range has no span")
    g = (high - low) / (low * (v_high - reference) - high * (v_low - reference))
    return low / (1 + g * (v_low - reference)), g


def knee_fit(current, amplitude, g, vout=KNEE_VOUT, reference=REFERENCE_VOUT):
    """vk of the turn-off tanh(V / vk), from the current at one low output voltage."""
    linear = amplitude * (1 + g * (vout - reference))
    share = current / linear
    if not 0 < share < 1:
        raise ValueError(f"output at {vout} V is {share:.3f} of its linear value, not a turn-off")
    return vout / math.atanh(share)


def dac_weights(code_zero, bits):
    """wf and w0..w5 in units of one fixed unit, from code 0 and each bit alone."""
    if len(bits) != BITS:
        raise ValueError(f"{len(bits)} bit currents, {BITS} expected")
    if code_zero <= 0:
        raise ValueError("code 0 current is not positive")
    unit = code_zero / FIXED_UNITS
    weights = [(current - code_zero) / unit for current in bits]
    if min(weights) <= 0:
        raise ValueError("a bit adds no current")
    return float(FIXED_UNITS), weights


def switch_fit(voltages, currents, low=SWITCH_LOW):
    """vtrip and vs of b = (1 + tanh((V - vtrip) / vs)) / 2, from a pin sweep of one bit.

    The step is normalised between the sweep's ends, vtrip is its half-way crossing, and vs
    comes from the 10% to 90% width, which is 2 atanh(0.8) vs for this form.
    """
    voltages = np.asarray(voltages, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if voltages.shape != currents.shape or len(voltages) < 5:
        raise ValueError("a switch sweep needs at least five points")
    if np.any(np.diff(voltages) <= 0):
        raise ValueError("the sweep voltage is not increasing")
    step = currents[-1] - currents[0]
    if step <= 0:
        raise ValueError("the bit adds no current over the sweep")
    share = (currents - currents[0]) / step

    def crossing(level):
        above = np.flatnonzero(share >= level)
        if len(above) == 0 or above[0] == 0:
            raise ValueError(f"the sweep never crosses {level:.0%} of the step")
        k = above[0]
        return voltages[k - 1] + (level - share[k - 1]) * (voltages[k] - voltages[k - 1]) / (share[k] - share[k - 1])

    width = crossing(1 - low) - crossing(low)
    if width <= 0:
        raise ValueError("the switch has no width")
    return crossing(0.5), width / (2 * math.atanh(1 - 2 * low))


# MODEL EQUATION

def model_current(parameters, temp, vdd, code, vout, output):
    """Output current of the model with every pin at a clean level, as model/smidge_bias.va."""
    p = parameters
    dt = temp - REFERENCE_TEMP
    units = p["wf"] + sum(p[f"w{bit}"] for bit in range(BITS) if code >> bit & 1)
    idac = p["i0"] * p["gain"] * (1 + p["a1"] * dt + p["a2"] * dt * dt) * (1 + p["s"] * (vdd - REFERENCE_VDD))
    idac *= units / (p["wf"] + p["w5"])
    ratio = p["r1"] if output == 1 else p["r2"]
    return idac * ratio * (1 + p["g"] * (vout - REFERENCE_VOUT)) * math.tanh(vout / p["vk"])


def model_card(name, parameters):
    missing = [key for key in PARAMETERS if key not in parameters]
    if missing:
        raise ValueError(f"model parameters missing: {', '.join(missing)}")
    values = " ".join(f"{key}={parameters[key]:.9g}" for key in PARAMETERS)
    return f".model {name} {MODULE} {values}"


# BLOCK DECKS

def branch_copy(prefix="XC"):
    """One core branch (40 units in four sections and its cascode) into a pMOS diode on Vref."""
    unit = "sky130_fd_pr__pfet_01v8 W=0.8 L=20 ad=0.232 as=0.232 pd=2.18 ps=2.18"
    lines = [
        f"{prefix}1 c1 PG VDD VDD {unit} m={BRANCH_UNITS} mult={BRANCH_UNITS}",
        f"{prefix}2 c2 PG c1 VDD {unit} m={BRANCH_UNITS} mult={BRANCH_UNITS}",
        f"{prefix}3 c3 PG c2 VDD {unit} m={BRANCH_UNITS} mult={BRANCH_UNITS}",
        f"{prefix}4 c4 PG c3 VDD {unit} m={BRANCH_UNITS} mult={BRANCH_UNITS}",
        f"{prefix}C cout PC c4 VDD sky130_fd_pr__pfet_01v8 W=5 L=1 ad=1.45 as=1.45 pd=10.6 ps=10.6",
        "Vref RX 0 0",
        "XRX RX RX cout cout sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
    ]
    return lines


def core_deck(includes):
    deck = ["smidge_bias core alone", METHOD]
    deck += [f".include {Path(path).resolve()}" for path in includes]
    deck += ["", f"VDD VDD 0 {REFERENCE_VDD}",
             "Xcore VDD 0 PG PC SU G4 DA EN ENB smidge_core",
             "Xstartup VDD 0 PG PC G4 DA PD EN ENB smidge_startup", "RPD PD 0 1k", ""]
    deck += branch_copy()
    deck += ["", ".save i(Vref) i(VDD)", ".end"]
    return deck


def blocks_deck(includes):
    """Core, start-up, DAC and sink wired here, with an ammeter between the DAC and the sink."""
    deck = ["smidge_bias blocks", METHOD, ".option reltol=1e-6 abstol=1e-13"]
    deck += [f".include {Path(path).resolve()}" for path in includes]
    pins = " ".join(f"T{bit}" for bit in range(BITS))
    deck += ["", f"VDD VDD 0 {REFERENCE_VDD}"]
    for bit in range(BITS):
        deck += [f"VT{bit} TS{bit} 0 0", f"RT{bit} TS{bit} T{bit} 1k"]
    deck += [
        "",
        "Xcore VDD 0 PG PC SU G4 DA EN ENB smidge_core",
        "Xstartup VDD 0 PG PC G4 DA PD EN ENB smidge_startup",
        "RPD PD 0 1k",
        f"Xdac VDD 0 PG PC {pins} IDAC smidge_dac",
        "Vidac IDAC SINKIN 0",
        "Xsink VDD 0 PG PC SINKIN IOUT1 IOUT2 EN ENB smidge_sink",
        f"VO1 IOUT1 0 {REFERENCE_VOUT}",
        f"VO2 IOUT2 0 {REFERENCE_VOUT}",
        "",
    ]
    deck += branch_copy()
    deck += ["", *WARM_SWEEP, "", ".save i(Vref) i(VDD) i(Vidac) i(VO1) i(VO2)", ".end"]
    return deck


class BlockBench:
    """One block deck in the shared library, with the supply, temperature and pins it sets."""

    def __init__(self, spice, deck):
        self.spice = spice
        self.spice.load(deck)
        self.temp = None
        self.vdd = REFERENCE_VDD
        self.code = 0

    def set(self, temp=REFERENCE_TEMP, vdd=REFERENCE_VDD, code=None):
        if temp != self.temp:
            self.spice.temperature(temp)
            self.temp = temp
        if vdd != self.vdd:
            self.spice.alter("VDD", vdd)
            self.vdd = vdd
        if code is not None:
            for bit in range(BITS):
                self.spice.alter(f"VT{bit}", vdd if code >> bit & 1 else 0)
            self.code = code

    def check(self, names, analysis="op"):
        """Raise SpiceError where the branch copy's current, at any point of the result, is off the running state."""
        if "i(Vref)" not in names:
            return
        for index, iref in enumerate(self.spice.vector("i(Vref)")):
            if not RUNNING[0] <= iref <= RUNNING[1]:
                where = f"{self.temp} C, {self.vdd} V" if analysis == "op" else f"point {index} of {analysis}"
                raise SpiceError(
                    f"not the running state at {where}: Iref is {iref * 1e9:.3g} nA,"
                    f" outside {RUNNING[0] * 1e9:g} to {RUNNING[1] * 1e9:g} nA"
                )

    def op(self, names):
        self.spice.checked("op", lambda: self.check(names))
        return {name: self.spice.value(name) for name in names}

    def sweep(self, analysis):
        self.spice.checked(analysis, lambda: self.check(["i(Vref)"], analysis))


def core_parameters(spice, includes, log):
    bench = BlockBench(spice, core_deck(includes))
    currents = {}
    for temp in CORE_TEMPS:
        bench.set(temp, REFERENCE_VDD)
        currents[(temp, REFERENCE_VDD)] = bench.op(["i(Vref)"])["i(Vref)"]
    for vdd in CORE_SUPPLIES:
        bench.set(REFERENCE_TEMP, vdd)
        currents[(REFERENCE_TEMP, vdd)] = bench.op(["i(Vref)"])["i(Vref)"]
    for (temp, vdd), current in currents.items():
        log.write(f"# core alone at {temp} C, {vdd} V: Iref {current:.5e} A\n")

    nominal = currents[(REFERENCE_TEMP, REFERENCE_VDD)]
    a1, a2 = temperature_fit(CORE_TEMPS, [currents[(temp, REFERENCE_VDD)] for temp in CORE_TEMPS])
    s = supply_slope(currents[(REFERENCE_TEMP, CORE_SUPPLIES[0])], currents[(REFERENCE_TEMP, CORE_SUPPLIES[1])], nominal)
    return {"i0": nominal, "a1": a1, "a2": a2, "s": s}


def dac_sink_parameters(spice, includes, log):
    bench = BlockBench(spice, blocks_deck(includes))
    names = ["i(Vref)", "i(Vidac)", "i(VO1)", "i(VO2)", "i(VDD)"]

    def run(code, vout, temp=REFERENCE_TEMP):
        bench.set(temp, REFERENCE_VDD, code)
        spice.alter("VO1", vout)
        spice.alter("VO2", vout)
        values = bench.op(names)
        record = {
            "iref": values["i(Vref)"],
            "idac": values["i(Vidac)"],
            "out1": -values["i(VO1)"],
            "out2": -values["i(VO2)"],
            "idd": -values["i(VDD)"] - values["i(Vref)"],
        }
        log.write(f"# blocks at code {code}, {temp} C, outputs at {vout} V: "
                  + ", ".join(f"{key} {value:.5e} A" for key, value in record.items()) + "\n")
        if record["idac"] <= 0:
            raise SpiceError(f"the DAC current is {record['idac']:.3g} A at code {code}")
        return record

    # DAC GAIN AND WEIGHTS
    mid = run(MID_CODE, REFERENCE_VOUT)
    gain = mid["idac"] / mid["iref"]
    zero = run(0, REFERENCE_VOUT)
    bits = [run(1 << bit, REFERENCE_VOUT)["idac"] for bit in range(BITS)]
    wf, weights = dac_weights(zero["idac"], bits)

    # SINK
    low = run(MID_CODE, OUTPUT_LOW)
    high = run(MID_CODE, OUTPUT_HIGH)
    amplitudes, slopes = [], []
    for key in ("out1", "out2"):
        amplitude, g = output_fit(low[key], high[key])
        amplitudes.append(amplitude)
        slopes.append(g)
    g = sum(slopes) / 2
    ratios = [output_fit(low[key], high[key])[0] / ((low["idac"] + high["idac"]) / 2) for key in ("out1", "out2")]
    knee = run(MID_CODE, KNEE_VOUT)
    linear = [ratio * knee["idac"] for ratio in ratios]
    vk = sum(knee_fit(knee[key], amplitude, g) for key, amplitude in zip(("out1", "out2"), linear)) / 2

    # SUPPLY
    supply = {temp: run(MID_CODE, REFERENCE_VOUT, temp)["idd"] for temp in SUPPLY_TEMPS}
    iq0 = supply[SUPPLY_TEMPS[0]]
    q1 = (supply[SUPPLY_TEMPS[1]] / iq0 - 1) / (SUPPLY_TEMPS[1] - SUPPLY_TEMPS[0])

    # SWITCH LEVELS
    # TRIM5 alone, swept from 0 V to the supply, gives the largest step to read
    bench.set(REFERENCE_TEMP, REFERENCE_VDD, 0)
    spice.alter("VO1", REFERENCE_VOUT)
    spice.alter("VO2", REFERENCE_VOUT)
    # The inverters switch within a few mV, so a coarse sweep finds the trip and a fine one
    # about it resolves the width.
    bench.sweep(f"dc vt5 0 {REFERENCE_VDD} {SWITCH_COARSE}")
    coarse, _ = switch_fit(spice.vector("v-sweep"), spice.vector("i(Vidac)"))
    half, step = SWITCH_FINE
    bench.sweep(f"dc vt5 {coarse - half:.4f} {coarse + half:.4f} {step}")
    vtrip, vs = switch_fit(spice.vector("v-sweep"), spice.vector("i(Vidac)"))
    log.write(f"# TRIM5 sweep: trip at {vtrip:.4f} V, width {vs:.4f} V\n")
    bench.code = None

    parameters = {"gain": gain, "wf": wf, "vtrip": vtrip, "vs": vs, "r1": ratios[0], "r2": ratios[1],
                  "g": g, "vk": vk, "iq0": iq0, "q1": q1}
    parameters.update({f"w{bit}": weight for bit, weight in enumerate(weights)})
    return parameters


def extract_parameters(includes, log):
    """Every model parameter from the core alone and from the core, DAC and sink wired here.

    `includes` holds the corner's header and the four leaf cells, not the top level.
    """
    for path in includes:
        if not Path(path).is_file():
            raise FileNotFoundError(f"{path}: no such file")
    spice = Spice(log)
    parameters = core_parameters(spice, includes, log)
    parameters.update(dac_sink_parameters(spice, includes, log))
    log.write("# model parameters: " + " ".join(f"{key}={parameters[key]:.6g}" for key in PARAMETERS) + "\n")
    return parameters


# MODEL DECK

def model_deck(header, parameters, code):
    """The model with the trim bench's pins and loads, to compare with the transistors."""
    deck = ["smidge_bias model", f".include {Path(header).resolve()}", model_card("smidge_model", parameters)]
    deck += ["", f"VDD VDD 0 {REFERENCE_VDD}"]
    for bit in range(BITS):
        deck += [f"VT{bit} TS{bit} 0 {REFERENCE_VDD if code >> bit & 1 else 0}", f"RT{bit} TS{bit} T{bit} 1k"]
    pins = " ".join(f"T{bit}" for bit in range(BITS))
    deck += ["", f"NDUT VDD 0 {pins} IOUT1 IOUT2 smidge_model", ""]
    for number in (1, 2):
        deck += [load_device(f"LOAD{number}", f"IOUT{number}", f"LOAD{number}"), f"VLOAD{number} LOAD{number} 0 {LOAD_VDD}"]
    deck += ["", ".save i(VLOAD1) i(VLOAD2) v(IOUT1) v(IOUT2)", ".end"]
    return deck


def load_osdi(spice, path=OSDI):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, build it with make model")
    spice.command(f"osdi {path.resolve()}")
