"""Figures of the testbenches, printed for signoff."""

import argparse
import os
import sys

from lna.spice_data import DataError, decimal


def measure(bench, directory):
    if bench == "sparam":
        from lna import sparam
        return sparam.figures(sparam.read_network(directory))
    if bench == "noise":
        from lna import noise
        return noise.figures(directory)
    if bench == "function":
        from lna import function
        return function.figures(directory)
    if bench == "headroom":
        from lna import headroom
        return headroom.figures(directory)
    if bench == "powerup":
        from lna import powerup
        return powerup.figures(directory)
    if bench == "iref_off":
        from lna import powerup
        return powerup.iref_off_figures(directory)
    if bench == "testmode":
        from lna import testmode
        return testmode.figures(directory)
    if bench == "twotone":
        from lna import twotone
        return twotone.figures(directory)
    from lna import loopgain
    return loopgain.figures(directory)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lna.post", description=__doc__)
    parser.add_argument("bench", choices=("sparam", "noise", "stability", "function", "headroom", "powerup", "iref_off", "twotone", "testmode"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."),
                        help="run folder holding the wrdata files (default $SIGNOFF_DIR, else here)")
    args = parser.parse_args(argv)

    # every figure is formatted before any is printed, so a failure prints none
    try:
        lines = [f"{name} = {decimal(value)}" for name, value in measure(args.bench, args.dir).items()]
    except (DataError, KeyError, ValueError) as error:
        print(f"lna.post {args.bench}: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
