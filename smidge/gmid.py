import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import subprocess
import sys
import time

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
TIMEOUT_S = 120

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


def probe(index, device, quantity):
    return f"@m.x{index}.msky130_fd_pr__{device}[{quantity}]"


def write_deck(path, device, corner, temperature):
    sign = 1 if DEVICES[device] == "n" else -1
    area = 0.29 * WIDTH
    perimeter = 2 * (WIDTH + 0.29)

    # Drive a pMOS with negative gate and drain voltages so that every device
    # keeps its source and bulk at ground.
    lines = [
        f"gm/ID sweep {device} {corner} {temperature} C",
        model_header(corner),
        f".temp {temperature}",
        "Vg g 0 0",
        f"Vd d 0 {sign * VDS}",
    ]
    for index, length in enumerate(LENGTHS):
        lines.append(
            f"X{index} d g 0 0 sky130_fd_pr__{device} W={WIDTH:g} L={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}"
        )

    vectors = ["v(g)"]
    for index in range(len(LENGTHS)):
        vectors += [probe(index, device, quantity) for quantity in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(vectors),
        f"dc Vg 0 {sign * VGS_STOP:g} {sign * VGS_STEP:g}",
        "wrdata sweep.dat " + " ".join(vectors),
        ".endc",
        ".end",
        "",
    ]
    path.write_text("\n".join(lines))


def run_ngspice(folder):
    output = folder / "sweep.dat"
    if output.exists():
        output.unlink()
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(
            ["ngspice", "-b", "sweep.sp"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired as error:
        raise TableError(f"{folder}: ngspice exceeded {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (folder / "sweep.log").write_text(log)
    if result.returncode != 0:
        raise TableError(f"{folder}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if "error" in line.lower() or "fatal" in line.lower():
            raise TableError(f"{folder}: {line.strip()}")
    if not output.is_file():
        raise TableError(f"{folder}: ngspice wrote no sweep.dat")
    return output


def parse_sweep(path):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    expected = 2 + len(LENGTHS) * len(QUANTITIES)
    if len(header) != expected:
        raise TableError(f"{path}: {len(header)} columns, expected {expected}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != expected:
            raise TableError(f"{path}:{number}: {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise TableError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) != POINTS:
        raise TableError(f"{path}: {len(rows)} points, expected {POINTS}")

    curves = {length: [] for length in LENGTHS}
    for step, values in enumerate(rows):
        vgs = abs(values[1])
        if abs(vgs - step * VGS_STEP) > VGS_STEP / 100:
            raise TableError(f"{path}: point {step} at Vgs {vgs}")
        for index, length in enumerate(LENGTHS):
            start = 2 + index * len(QUANTITIES)
            drain, gm, gds, vdsat = (abs(value) for value in values[start:start + 4])
            if drain <= 0 or gds <= 0:
                raise TableError(f"{path}: zero ID or gds at L={length}, Vgs={vgs:.2f}")
            curves[length].append({
                "L": length,
                "Vgs": round(vgs, 4),
                "ID": drain,
                "ID_per_W": drain / WIDTH,
                "gm_over_id": gm / drain,
                "vdsat": vdsat,
                "gm_over_gds": gm / gds,
            })
    return curves


def write_csv(path, curves):
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for length in LENGTHS:
            for point in curves[length]:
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
    write_deck(folder / "sweep.sp", device, corner, temperature)
    curves = parse_sweep(run_ngspice(folder))
    write_csv(out / f"{name}.csv", curves)
    rows = []
    for length in LENGTHS:
        cells = []
        for density in DENSITIES:
            try:
                cells += at_density(curves[length], density)
            except TableError as error:
                raise TableError(f"{name}: {error}") from error
        rows.append((device, corner, temperature, length, *cells))
    return name, rows


def write_summary(path, results):
    lines = [
        "# gm/ID summary",
        "",
        "Vgs (V) and gm/ID (1/V) at three current densities, from DC sweeps at W = 1 um "
        f"with |Vds| = {VDS} V and source and bulk at the rail. pMOS voltages are magnitudes. "
        "A density that the device exceeds at Vgs = 0 reads as below 0.",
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
    try:
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = {pool.submit(sweep, args.out, *job): job for job in jobs}
            for future in concurrent.futures.as_completed(futures):
                name, rows = future.result()
                results[futures[future]] = rows
                print(f"{name}.csv")
    except TableError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1

    write_summary(args.out / "summary.md", results)
    print(f"summary.md, {len(jobs)} sweeps in {time.monotonic() - start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
