#!/usr/bin/env python3
"""Icarus runs of lna_test_ctrl: the checking bench on RTL and gates, and the reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna.logic_equiv import EquivalenceError, spice_text  # noqa: E402

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
GATES = ROOT / "build/logic/lna_test_ctrl_gates.v"
BENCH = ROOT / "tests/logic/tb_lna_test_ctrl.sv"
RESET = ROOT / "tests/logic/tb_lna_test_ctrl_reset.sv"

# The kit's models carry specify paths that Icarus declines with a harmless 'sorry'
HARMLESS = re.compile(r"sorry: ifnone with an edge-sensitive path is not supported")


def stop(message):
    print(f"logic_sim: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        stop(f"{command[0]} could not run: {error}")
    text = result.stdout + result.stderr
    log.write(f"$ {' '.join(map(str, command))}\n{text}\n")
    noise = [line for line in result.stderr.splitlines() if line and not HARMLESS.search(line)]
    if result.returncode != 0:
        stop(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(noise))
    return result.stdout, noise


def simulate(name, sources, work, log):
    image = work / f"{name}.vvp"
    _, warnings = run(["iverilog", "-g2012", "-I", str(BENCH.parent), "-o", image, *sources], log)
    for line in warnings:
        print(f"{name}: {line}")
    output, errors = run(["vvp", "-n", image], log)
    if errors:
        stop(f"{name} wrote to stderr:\n" + "\n".join(errors))
    if "$finish called" not in output:
        stop(f"{name} stopped before the end of its bench")
    return dict(re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE))


def need(figures, name, bench):
    if name not in figures:
        stop(f"{bench} printed no '{name}'")
    return int(figures[name])


def check_netlist(path):
    if not path or not Path(path).is_file():
        stop("SIGNOFF_NETLIST names no file")
    try:
        text = spice_text(path)
    except EquivalenceError as error:
        stop(str(error))
    body = re.search(r"^\.subckt lna_test_ctrl .*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        stop(f"{path} has no lna_test_ctrl")
    spice_cells = sorted(re.findall(r"^x\S+\s.*?\s(sg13g2_\w+)\s*$", body.group(0), re.M | re.I))
    verilog_cells = sorted(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\(", GATES.read_text(), re.M))
    if spice_cells != verilog_cells:
        stop(f"lna_test_ctrl in {path} has other cells than {GATES.name}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic/sim"))
    work.mkdir(parents=True, exist_ok=True)

    build = subprocess.run(["make", "-s", "-C", ROOT, "logic"], capture_output=True, text=True)
    if build.returncode != 0 or not GATES.is_file():
        stop(f"synthesis failed:\n{build.stdout}{build.stderr}")

    # the gate netlist simulated here must be the one in the circuit that signoff simulates
    check_netlist(os.environ.get("SIGNOFF_NETLIST"))

    cells = [GATES, CELLS / "sg13g2_stdcell.v", CELLS / "sg13g2_udp.v"]
    with open(work / "logic_sim.log", "w") as log:
        rtl = simulate("rtl", [ROOT / "rtl/lna_test_ctrl.sv", BENCH], work, log)
        gates = simulate("gates", [*cells, BENCH], work, log)
        reset = simulate("reset", [*cells, RESET], work, log)

    failures = 0
    for bench, figures in (("rtl", rtl), ("gates", gates)):
        checks = need(figures, "checks", bench)
        failed = need(figures, "failures", bench)
        if checks == 0:
            stop(f"{bench} made no checks")
        print(f"{bench} bench: {checks} checks, {failed} failed")
        failures += failed
    wrong = need(reset, "wrong_outputs", "reset")
    unknown = need(reset, "unknown_outputs", "reset")
    print(f"reset test: {need(reset, 'samples', 'reset')} samples, {wrong} wrong, {unknown} unknown")

    print(f"failures = {failures + wrong}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
