"""ngspice runs for the model's block decks."""

import os
import re
import subprocess
from pathlib import Path

from lna.spice_data import DataError

# the lines that void a run, as in the kit's and signoff's own checks
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|no such command|is not a valid .* line, ignored|^undefined parameter|"
                   r"unable to open input file|^too (few|many) parameters for subcircuit|"
                   r"transient op started", re.I | re.M)
TIMEOUT_S = 600


class SimulationError(DataError):
    """An ngspice run that failed or printed an error."""


def corner_files():
    """The header and netlist that signoff gives a command bench."""
    files = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name)
        if not value or not Path(value).is_file():
            raise SimulationError(f"${name} names no file; run the model through signoff")
        files.append(Path(value))
    return tuple(files)


def run_deck(text, directory, name):
    """Write `text` as NAME.sp in `directory`, run it in batch mode and return its log.

    The deck must start with a title line. Its log is kept as NAME.log.
    """
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    deck = directory / f"{name}.sp"
    deck.write_text(text if text.endswith("\n") else text + "\n")

    # one solver thread a run, so that parallel corners share the cores
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{deck}: ngspice ran past {TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {result.returncode} (see {name}.log)")
    match = ERROR.search(log)
    if match:
        raise SimulationError(f"{deck}: {match.group(0).strip()} (see {name}.log)")
    return log
