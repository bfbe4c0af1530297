import argparse
import re
import sys
from collections import OrderedDict
from pathlib import Path

SIZE_KEYS = ("w", "l")
PER_UNIT_KEYS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


class NetlistError(ValueError):
    pass


def _joined_lines(text):
    """Netlist lines with '+' continuations joined and comments dropped."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def _parameters(fields, number):
    values = OrderedDict()
    for field in fields:
        if "=" not in field:
            raise NetlistError(f"line {number}: {field!r} is not a parameter")
        key, value = field.split("=", 1)
        values[key.lower()] = value
    return values


def _number(text, number):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise NetlistError(f"line {number}: {text!r} is not a number")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    suffix = match.group(2).lower()
    if suffix not in scale:
        raise NetlistError(f"line {number}: unknown suffix in {text!r}")
    return float(match.group(1)) * scale[suffix]


def merge_parallel(text):
    """Merge identical parallel MOS instances of a flat extracted netlist into m = mult = count.

    Devices are identical when their model, W and L are equal and their drain and source
    (in either order), gate and bulk are on the same nets. The merged device gets the mean
    junction areas and perimeters of its units, because m multiplies them, so the group's
    total junction is kept. Every other line, capacitors included, is kept as it is.
    Returns the new netlist and the device counts before and after.
    """
    out = []
    groups = OrderedDict()
    before = 0
    for number, line in _joined_lines(text):
        fields = line.split()
        if not fields[0].upper().startswith("X") or len(fields) < 6 or "=" in fields[5]:
            out.append(line)
            continue
        drain, gate, source, bulk, model = fields[1:6]
        if "fet" not in model:
            out.append(line)
            continue
        values = _parameters(fields[6:], number)
        for key in SIZE_KEYS:
            if key not in values:
                raise NetlistError(f"line {number}: device {fields[0]} has no {key}")
        if "mult" in values:
            raise NetlistError(f"line {number}: device {fields[0]} already carries mult")
        count = int(round(_number(values.pop("m", "1"), number)))
        if count < 1:
            raise NetlistError(f"line {number}: device {fields[0]} has m below 1")
        before += count
        ends = tuple(sorted((drain, source)))
        key = (model, ends, gate, bulk) + tuple(round(_number(values[k], number), 12) for k in SIZE_KEYS)
        if key not in groups:
            groups[key] = {"name": fields[0], "nets": (drain, gate, source, bulk), "model": model,
                           "values": values, "count": 0, "sums": dict.fromkeys(PER_UNIT_KEYS, 0.0)}
            out.append(key)
        group = groups[key]
        group["count"] += count

        # a unit drawn with drain and source the other way round adds its drain area to the source
        swapped = drain != source and drain == group["nets"][2]
        for name in PER_UNIT_KEYS:
            if name in values:
                side = SWAPPED[name] if swapped else name
                group["sums"][side] += _number(values[name], number) * count

    lines = []
    for item in out:
        if isinstance(item, str):
            lines.append(item)
            continue
        group = groups[item]
        values = dict(group["values"])
        for key in PER_UNIT_KEYS:
            if key in values:
                values[key] = f"{group['sums'][key] / group['count']:.6g}"
        parameters = " ".join(f"{key}={value}" for key, value in values.items())
        line = f"{group['name']} {' '.join(group['nets'])} {group['model']} {parameters}"
        if group["count"] > 1:
            line += f" m={group['count']} mult={group['count']}"
        lines.append(line)
    return "\n".join(lines) + "\n", before, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 layout/reduce.py",
                                     description="Merge identical parallel devices of an extracted netlist.")
    parser.add_argument("source", type=Path, help="flat netlist from Magic")
    parser.add_argument("target", type=Path)
    args = parser.parse_args(argv)
    try:
        text, before, after = merge_parallel(args.source.read_text())
    except (OSError, NetlistError) as error:
        print(f"reduce: {args.source}: {error}", file=sys.stderr)
        return 1
    if after == 0:
        print(f"reduce: {args.source}: no MOS devices", file=sys.stderr)
        return 1
    args.target.parent.mkdir(parents=True, exist_ok=True)
    args.target.write_text(f"* {args.source.name} with identical parallel devices merged by layout/reduce.py\n" + text)
    print(f"{args.source.name}: {before} devices as {after} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
