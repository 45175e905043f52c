"""Copy an RC-extracted netlist with every wire resistor scaled, for the kit's high-resistance corner."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lna.paths import number  # noqa: E402
from lna.spice_data import DataError  # noqa: E402

# the kit's Magic deck, high-resistance variant against typical: Via1 to Via4 20 against 9 ohm a cut,
# TopVia1 4 against 2.2, metals 1.17 to 1.23 times, so the via ratio bounds every wire
HIGH_RESISTANCE = 20.0 / 9.0


def scale(text, factor):
    lines, scaled = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("rw"):
            if len(words) != 4:
                raise DataError(f"wire resistor not understood: {line}")
            words[3] = f"{number(words[3]) * factor:.6g}"
            line = " ".join(words)
            scaled += 1
        lines.append(line)
    if not scaled:
        raise DataError("no wire resistor to scale; is this an RC extraction?")
    if not any(line.lower().startswith(".ends") for line in lines):
        raise DataError("netlist has no .ends")
    return "\n".join(lines) + "\n", scaled


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--factor", type=float, default=HIGH_RESISTANCE)
    args = parser.parse_args(argv)
    try:
        text, count = scale(Path(args.source).read_text(), args.factor)
    except (OSError, DataError) as error:
        print(f"scale_wires: {error}", file=sys.stderr)
        return 1
    Path(args.target).parent.mkdir(parents=True, exist_ok=True)
    Path(args.target).write_text(text)
    print(f"{args.target}: {count} wire resistors times {args.factor:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
