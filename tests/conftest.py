import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# a two-level netlist of npn13G2 and the headroom-style VCE probes that cover it
CELLS = """\
* two levels, with a continuation line and a grounded emitter
.subckt leaf a b c vss
xq1 a b c vss npn13G2 Nx=1
xq2 a b
+ c vss npn13G2 Nx=2
rload a vss 1k
.ends
.subckt mid in out vss
x1 n1 in out vss leaf
xq3 out in 0 vss npn13G2 Nx=1
.ends
"""

DECK = """\
* headroom deck
xdut p q 0 mid
.control
let vce_leaf = v(xdut.n1) - v(q)
let vce_mid = v(q)
.endc
"""


def run_ngspice_deck(deck, workdir):
    """Run a deck from tests/cases in workdir, one thread, and return its log."""
    # a missing simulator must fail the test, not skip it
    assert shutil.which("ngspice"), "ngspice is not installed"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-n", "-b", str(CASES / deck)], cwd=workdir, env=environment,
                            capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert "error" not in log.lower(), log
    return log


def write_wrdata_file(path, scale_name, scale, vectors):
    """Write a file laid out as ngspice wrdata does; complex vectors take two columns."""
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, values in vectors:
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    lines = ["".join(f" {name:<15}" for name in names)]
    for row in zip(*columns):
        lines.append("".join(f"{value: .8e} " for value in row))
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(bench, directory):
    """python3 -m lna.post as the testbench runs it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "lna.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def printed_figures(output):
    """name = number lines as a dict, refusing any other line."""
    figures = {}
    for line in output.splitlines():
        name, equals, number = line.partition(" = ")
        assert equals and name.isidentifier(), f"not a figure line: {line!r}"
        float(number)
        assert "e" not in number.lower(), f"not a plain decimal: {line!r}"
        figures[name] = float(number)
    return figures


@pytest.fixture(scope="session")
def attenuator_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("attenuator")
    run_ngspice_deck("attenuator.sp", workdir)
    return workdir


@pytest.fixture(scope="session")
def loop_run(tmp_path_factory):
    workdir = tmp_path_factory.mktemp("loop")
    run_ngspice_deck("loop_three_pole.sp", workdir)
    return workdir


def truncate_last_line(path, keep_characters=20):
    """Cut a file inside its last line, as a killed run leaves it."""
    text = Path(path).read_text()
    start = text.rstrip("\n").rfind("\n") + 1
    Path(path).write_text(text[:start + keep_characters])


def drop_last_rows(path, rows):
    lines = Path(path).read_text().splitlines(keepends=True)
    Path(path).write_text("".join(lines[:-rows]))


def garble(path, line_number, bad="1.2345x7e-03"):
    """Replace the second number on one line with something that is not a number."""
    lines = Path(path).read_text().splitlines(keepends=True)
    words = lines[line_number].split()
    words[1] = bad
    lines[line_number] = " " + "  ".join(words) + " \n"
    Path(path).write_text("".join(lines))
