import argparse
import concurrent.futures
import csv
import math
import multiprocessing
import os
import pathlib
import sys
import time

from smidge.spice import Spice, SpiceError

DEVICES = {
    "nfet_01v8": "n",
    "nfet_01v8_lvt": "n",
    "pfet_01v8": "p",
}
CORNERS = ("tt", "ss", "ff")
TEMPERATURES = (0, 27, 70)
LENGTHS = (1, 2, 4, 8, 20)
WIDTH = 1.0
VDS = 0.9
VGS_STOP = 1.8
VGS_STEP = 0.01
POINTS = round(VGS_STOP / VGS_STEP) + 1
DENSITIES = (1e-9, 1e-8, 1e-7)  # A/um
JOBS = 2

COLUMNS = ("L", "Vgs", "ID", "ID_per_W", "gm_over_id", "vdsat", "gm_over_gds")
QUANTITIES = ("id", "gm", "gds", "vdsat")


class TableError(RuntimeError):
    pass


def model_header(corner):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set")
    models = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    files = [
        models / "continuous" / f"parameters_fet_{corner}.spice",
        models / "continuous" / "parameters_res_nom.spice",
        models / "continuous" / "parameters_cap_nom.spice",
        models / "continuous" / "models_global.spice",
        models / "continuous" / "models_fet.spice",
        models / "corners" / f"{corner}.spice",
    ]
    for path in files:
        if not path.is_file():
            raise TableError(f"model file missing: {path}")
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    lines += [f".include {path}" for path in files]
    return "\n".join(lines)


def probe(device, quantity):
    return f"@m.x1.msky130_fd_pr__{device}[{quantity}]"


def vectors(device):
    return ["v(g)"] + [probe(device, quantity) for quantity in QUANTITIES]


def deck(device, corner, temperature, length):
    sign = 1 if DEVICES[device] == "n" else -1
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)

    # Drive a pMOS with negative gate and drain voltages so that every device
    # keeps its source and bulk at ground.
    return [
        f"gm/ID sweep {device} {corner} {temperature} C L={length:g}",
        *model_header(corner).splitlines(),
        f".temp {temperature}",
        "Vg g 0 0",
        f"Vd d 0 {sign * VDS}",
        f"X1 d g 0 0 sky130_fd_pr__{device} W={WIDTH:g} L={length:g} "
        f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}",
        ".save " + " ".join(vectors(device)),
        ".end",
    ]


def run_sweep(path, device, lines):
    """The gate sweep in the shared library: every saved vector by name, or None where the kit refuses the size."""
    sign = 1 if DEVICES[device] == "n" else -1
    path.with_suffix(".sp").write_text("\n".join(lines) + "\n")
    with open(path.with_suffix(".log"), "w") as log:
        try:
            spice = Spice(log)
            spice.load(lines)
            spice.command(f"dc vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}")
            return {name: spice.vector(name) for name in vectors(device)}
        except SpiceError as error:
            # The kit's ss pfet_01v8 at W = 1 um, L = 8 um fails BSIM4's check (Pclm negative),
            # which ngspice reports as a fatal error for that device size alone.
            if "parameter checking" in str(error):
                return None
            raise TableError(f"{path}: {error}") from None


def curve_of(name, device, length, sweep):
    """One length's points from its sweep, refusing a short or garbled one."""
    lengths = {len(values) for values in sweep.values()}
    if set(sweep) != set(vectors(device)) or lengths != {POINTS}:
        raise TableError(f"{name}, L={length:g}: {len(sweep)} vectors of {sorted(lengths)} points,"
                         f" expected {len(vectors(device))} of {POINTS}")
    for vector, values in sweep.items():
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{name}, L={length:g}: {vector} holds a value that is not finite")

    curve = []
    for step, gate in enumerate(sweep["v(g)"]):
        vgs = abs(float(gate))
        if abs(vgs - step * VGS_STEP) > VGS_STEP / 100:
            raise TableError(f"{name}, L={length:g}: point {step} at Vgs {vgs}")
        drain, gm, gds, vdsat = (abs(float(sweep[probe(device, quantity)][step])) for quantity in QUANTITIES)
        if drain <= 0 or gds <= 0:
            raise TableError(f"{name}: zero ID or gds at L={length}, Vgs={vgs:.2f}")
        curve.append({
            "L": length,
            "Vgs": round(vgs, 4),
            "ID": drain,
            "ID_per_W": drain / WIDTH,
            "gm_over_id": gm / drain,
            "vdsat": vdsat,
            "gm_over_gds": gm / gds,
        })
    return curve


def write_csv(path, curves):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for length, curve in curves.items():
            for point in curve:
                writer.writerow({key: f"{point[key]:.6g}" for key in COLUMNS})


def at_density(curve, density):
    # first crossing, linear in ln(ID)
    for low, high in zip(curve, curve[1:]):
        if low["ID_per_W"] <= density < high["ID_per_W"]:
            span = math.log(high["ID_per_W"]) - math.log(low["ID_per_W"])
            share = (math.log(density) - math.log(low["ID_per_W"])) / span
            vgs = low["Vgs"] + share * (high["Vgs"] - low["Vgs"])
            gm_over_id = low["gm_over_id"] + share * (high["gm_over_id"] - low["gm_over_id"])
            return f"{vgs:.3f}", f"{gm_over_id:.1f}"
    if curve[0]["ID_per_W"] > density:
        return "below 0", "-"
    raise TableError(f"L={curve[0]['L']}: {density:g} A/um not reached at Vgs {VGS_STOP} V")


def sweep(out, device, corner, temperature):
    name = f"{device}_{corner}_{temperature}"
    folder = out / "decks" / name
    folder.mkdir(parents=True, exist_ok=True)
    curves = {}
    refused = []
    for length in LENGTHS:
        found = run_sweep(folder / f"L{length:g}", device, deck(device, corner, temperature, length))
        if found is None:
            refused.append(length)
        else:
            curves[length] = curve_of(name, device, length, found)
    write_csv(out / f"{name}.csv", curves)

    rows = []
    for length in LENGTHS:
        if length in refused:
            rows.append((device, corner, temperature, length, *["kit refuses"] * (2 * len(DENSITIES))))
            continue
        cells = []
        for density in DENSITIES:
            try:
                cells += at_density(curves[length], density)
            except TableError as error:
                raise TableError(f"{name}: {error}") from error
        rows.append((device, corner, temperature, length, *cells))
    return name, rows, refused


def write_summary(path, results):
    lines = [
        "# gm/ID summary",
        "",
        "Vgs (V) and gm/ID (1/V) at three current densities, from DC sweeps at W = 1 um "
        f"with |Vds| = {VDS} V and source and bulk at the rail. pMOS voltages are magnitudes. "
        "A density that the device exceeds at Vgs = 0 reads as below 0. Kit refuses marks a size that fails the kit "
        "model's own parameter check, so that size has no rows in its CSV file.",
        "",
        "| Device | Corner | T (C) | L (um) | Vgs at 1 nA/um | gm/ID at 1 nA/um "
        "| Vgs at 10 nA/um | gm/ID at 10 nA/um | Vgs at 100 nA/um | gm/ID at 100 nA/um |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for device in DEVICES:
        for corner in CORNERS:
            for temperature in TEMPERATURES:
                for row in results[(device, corner, temperature)]:
                    lines.append("| " + " | ".join(str(cell) for cell in row) + " |")
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Build gm/ID tables from ngspice sweeps.")
    parser.add_argument("--out", default="build/tables", type=pathlib.Path)
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)

    start = time.monotonic()
    jobs = [
        (device, corner, temperature)
        for device in DEVICES
        for corner in CORNERS
        for temperature in TEMPERATURES
    ]
    results = {}
    # ngspice holds one circuit a process, so the sweeps share out over processes
    context = multiprocessing.get_context("spawn")
    try:
        with concurrent.futures.ProcessPoolExecutor(max_workers=JOBS, mp_context=context) as pool:
            futures = {pool.submit(sweep, args.out, *job): job for job in jobs}
            for future in concurrent.futures.as_completed(futures):
                name, rows, refused = future.result()
                results[futures[future]] = rows
                lacking = f", no L={', '.join(f'{length:g}' for length in refused)} um (kit refuses)" if refused else ""
                print(f"{name}.csv{lacking}")
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    write_summary(args.out / "summary.md", results)
    print(f"summary.md, {len(jobs)} sweeps in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
