import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from smidge.spice import SpiceError  # noqa: E402
from smidge.trim import TOP_LEVEL, trim_transistors  # noqa: E402


def main():
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"trim: {missing.args[0]} is not set", file=sys.stderr)
        return 1

    run = ", ".join(
        f"{name.lower()} {os.environ.get('SIGNOFF_' + name, 'unset')}" for name in ("CORNER", "SEED", "VDD", "TEMP")
    )
    try:
        with open(folder / "trim.log", "w") as log:
            log.write(f"# signoff run: {run}\n")
            try:
                result = trim_transistors([header, netlist, TOP_LEVEL], log)
            except (SpiceError, ValueError, OSError) as error:
                log.write(f"\nFAILED: {error}\n")
                raise
    except (SpiceError, ValueError, OSError) as error:
        # signoff reads every NAME = VALUE line as a figure, so none may leak from a message
        print(f"trim: {str(error).replace('=', ':')}", file=sys.stderr)
        return 1

    print(f"error_pct = {result.error_pct:.4f}")
    print(f"error_signed_pct = {result.error_signed_pct:.4f}")
    print(f"trim_code = {result.code}")
    print(f"mid_na = {result.mid_current * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
