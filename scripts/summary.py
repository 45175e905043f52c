#!/usr/bin/env python3
"""S-parameter and noise table of the whole IP at typical, RC-extracted core, schematic netlists for the rest."""

import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from lna import noise, sparam  # noqa: E402

FREQUENCIES_GHZ = (3.1, 4.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 10.6)


def simulate(config, bench, corner="tt"):
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner, "--samples", "0"],
                            capture_output=True, text=True)
    print(result.stdout.splitlines()[0] if result.stdout else result.stderr)
    if result.returncode != 0:
        sys.exit(f"signoff sim {bench} failed")
    name = tomllib.loads(Path(config).read_text()).get("name", Path(config).stem)
    return Path("build/signoff") / f"{name}.sim.{bench}" / "spec" / bench / corner


def main():
    config = sys.argv[1] if len(sys.argv) > 1 else "signoff/uwb_lna.toml"
    network = sparam.read_network(simulate(config, "sparam"))
    frequency, inoise = noise.read_noise(simulate(config, "noise") / noise.NOISE_FILE)

    print()
    print("  f/GHz   S11/dB   S21/dB   S12/dB   S22/dB   NF/dB")
    for ghz in FREQUENCIES_GHZ:
        index = int(np.argmin(np.abs(network.f - ghz * 1e9)))
        s = 20 * np.log10(np.abs(network.s[index]))
        nf = noise.nf_at_db(frequency, inoise, at=ghz * 1e9)
        print(f"{network.f[index] / 1e9:7.2f} {s[0, 0]:8.2f} {s[1, 0]:8.2f} {s[0, 1]:8.2f} {s[1, 1]:8.2f} {nf:7.2f}")
    print("\ntt corner, 2.5 V, 27 C, RC-extracted core, schematic netlists for the rest")


if __name__ == "__main__":
    main()
