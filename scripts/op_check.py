#!/usr/bin/env python3
"""Whether ngspice finds the whole IP's operating point, at ten supply and corner settings.

    python3 scripts/op_check.py RUN_DIR [--bias FILE] [--out DIR] [-j N]

RUN_DIR is a run folder of the headroom bench from signoff sim (its run.sp and cells.spice).
The deck is cut to its operating point and run at typical 2.5 and 2.75 V, 27 C; typical
2.75 V, -20 and 85 C; slow 2.25 and 2.75 V, -20 and 85 C; fast 2.75 V, -20 and 85 C; each with
IREF at 100 uA and at zero. --bias replaces the lna_bias subcircuit with one from FILE (the
records of doc/attempts/iref_removal/). A case that gives no operating point prints FAIL, and
the script exits 1 if any case fails. Used by make op-check, outside CI.
"""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
# name, process, passives, temperature, VCC, VDD (the locked corners' logic supplies)
CASES = (
    ("tt_2.5_27", "tt", "typ", 27, 2.5, 1.2),
    ("tt_2.75_27", "tt", "typ", 27, 2.75, 1.2),
    ("tt_2.75_-20", "tt", "typ", -20, 2.75, 1.2),
    ("tt_2.75_85", "tt", "typ", 85, 2.75, 1.2),
    ("ss_2.25_-20", "ss", "wcs", -20, 2.25, 1.08),
    ("ss_2.75_-20", "ss", "wcs", -20, 2.75, 1.08),
    ("ss_2.25_85", "ss", "wcs", 85, 2.25, 1.32),
    ("ss_2.75_85", "ss", "wcs", 85, 2.75, 1.32),
    ("ff_2.75_-20", "ff", "bcs", -20, 2.75, 1.08),
    ("ff_2.75_85", "ff", "bcs", 85, 2.75, 1.08),
)
IREF_LINE = re.compile(r"^iref vref iref 100u$", re.M)


def header(process, passives, temp, vcc, vdd):
    libs = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerMOShv.lib mos_{process}",
            f".lib {MODELS}/cornerRES.lib res_{passives}", f".lib {MODELS}/cornerCAP.lib cap_{passives}",
            f".lib {MODELS}/cornerHBT.lib hbt_{passives}", f".lib {MODELS}/cornerDIO.lib dio_{process}",
            f".include {MODELS}/sg13g2_bondpad.lib"]
    return "\n".join(libs + [f".temp {temp}", f".param vdd={vcc}", f".param vdd_dig={vdd}"]) + "\n"


def body(run_sp):
    """The deck from its first include to its operating point, without signoff's corner lines."""
    lines = run_sp.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".include \"") or line == ".include cells.spice")
    end = next(i for i, line in enumerate(lines) if line.strip() == "op")
    kept = [line for line in lines[start:end + 1] if not line.startswith((".temp", ".param vdd"))]
    if not IREF_LINE.search("\n".join(kept)):
        sys.exit("op_check: the deck has no 'iref vref iref 100u' line")
    return "\n".join(kept) + "\nprint v(xdut.xip.vcca)\n.endc\n.end\n"


def swap_bias(cells, bias_file):
    start = cells.find(".subckt lna_bias ")
    end = cells.find(".ends", start)
    if start < 0 or end < 0:
        sys.exit("op_check: cells.spice has no lna_bias subcircuit")
    end = cells.find("\n", end)
    new = Path(bias_file).read_text()
    new = new[new.find(".subckt lna_bias "):]
    return cells[:start] + new.rstrip() + cells[end:]


def run(directory):
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=directory, capture_output=True, text=True, timeout=900)
    (directory / "run.log").write_text(result.stdout + result.stderr)
    return re.search(r"^v\(xdut\.xip\.vcca\) = ", result.stdout, re.M) is not None


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_dir", type=Path)
    parser.add_argument("--bias", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/op_check"))
    parser.add_argument("-j", type=int, default=4)
    args = parser.parse_args()

    run_sp = (args.run_dir / "run.sp").read_text()
    cells = (args.run_dir / "cells.spice").read_text()
    if args.bias:
        cells = swap_bias(cells, args.bias)
    spiceinit = next((p for p in (args.run_dir / ".spiceinit", args.run_dir.parents[2] / "spice" / ".spiceinit")
                      if p.is_file()), None)
    if spiceinit is None:
        sys.exit("op_check: no .spiceinit beside the run folder")
    deck = body(run_sp)

    directories = []
    for name, process, passives, temp, vcc, vdd in CASES:
        for iref in ("100u", "0"):
            directory = args.out / f"{name}_iref_{iref}"
            directory.mkdir(parents=True, exist_ok=True)
            (directory / "cells.spice").write_text(cells)
            (directory / ".spiceinit").write_text(spiceinit.read_text())
            text = header(process, passives, temp, vcc, vdd) + IREF_LINE.sub(f"iref vref iref {iref}", deck)
            (directory / "run.sp").write_text(text)
            directories.append(directory)
    with ThreadPoolExecutor(args.j) as pool:
        converged = list(pool.map(run, directories))
    for directory, ok in zip(directories, converged):
        print(f"{directory.name:24s} {'ok' if ok else 'FAIL'}")
    failed = converged.count(False)
    print(f"{len(converged) - failed} of {len(converged)} operating points found")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
