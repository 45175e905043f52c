#!/usr/bin/env python3
"""lna_test_ctrl through the kit's stock OpenROAD flow, to a routed and timed design."""

import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from lna.flow_reports import ReportError, route_violations, worst_slacks  # noqa: E402
from lna.logic_equiv import (EquivalenceError, kit_pins, prove, spice_text,  # noqa: E402
                             spice_to_verilog, verilog_ports)

CONFIG = ROOT / "flow/logic_flow.mk"
SDC = ROOT / "flow/lna_test_ctrl.sdc"
LOGIC_SPICE = ROOT / "build/logic/lna_test_ctrl.spice"
TIMING = ROOT / "flow/logic_timing.tcl"
STAGE = "ihp-sg13g2/lna_test_ctrl/base"
FLOW_MINUTES = 15
TIMING_MINUTES = 5


def stop(message):
    print(f"logic_flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_path, minutes, work, env):
    # its own process group, so that a time-out ends the tools that make started too
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(command, cwd=work, env=env, stdout=log, stderr=subprocess.STDOUT,
                                       start_new_session=True)
            try:
                code = process.wait(timeout=minutes * 60)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                stop(f"{command[0]} ran over {minutes} minutes (log in {log_path})")
    except OSError as error:
        stop(f"{command[0]} could not run: {error}")
    if code != 0:
        tail = "\n".join(Path(log_path).read_text().splitlines()[-20:])
        stop(f"{command[0]} exited with {code} (log in {log_path}):\n{tail}")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        stop(f"no ORFS Makefile in {flow_home}")

    # Outputs of an earlier run go first, so that no stale report can stand in
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    env = dict(os.environ)
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["FLOW_HOME"] = str(flow_home)
    # An outer make's job server and flags must not reach the flow's own make
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        env.pop(name, None)

    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    results = work / "results" / STAGE

    # The report step gives the flow's extraction of the routed design. Asking for its
    # log alone leaves out the GDS merge, which the figures do not need.
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         "FLOW_VARIANT=base", str(logs / "6_report.log")],
        work / "flow.log", FLOW_MINUTES, work, env)
    print(f"flow from RTL to the routed report step took {time.monotonic() - start:.0f} s")

    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            stop(f"the flow wrote no {name}")
    kit = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    env.update(
        LOGIC_ODB=str(results / "6_final.odb"),
        LOGIC_SPEF=str(results / "6_final.spef"),
        LOGIC_SDC=str(SDC),
        SLOW_LIB_FILES=str(kit / "sg13g2_stdcell_slow_1p08V_125C.lib"),
        FAST_LIB_FILES=str(kit / "sg13g2_stdcell_fast_1p32V_m40C.lib"),
        LOGIC_TIMING_REPORT=str(work / "logic_timing.rpt"),
    )
    (work / "logic_timing.rpt").unlink(missing_ok=True)
    run(["openroad", "-exit", "-no_init", "-threads", "2", str(TIMING)],
        work / "logic_timing.log", TIMING_MINUTES, work, env)

    try:
        violations = route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.log")
        slacks = worst_slacks(work / "logic_timing.rpt")
    except ReportError as error:
        stop(str(error))

    # The figures hold for the simulated logic only if the routed netlist equals it
    netlist = Path(os.environ.get("SIGNOFF_NETLIST") or LOGIC_SPICE)
    cells = Path(env["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
    routed = results / "6_final.v"
    try:
        ports = verilog_ports(routed.read_text())
        simulated = spice_to_verilog(spice_text(netlist), "lna_test_ctrl",
                                     kit_pins(cells / "spice/sg13g2_stdcell.spice"), ports)
        (work / "simulated_logic.v").write_text(simulated)
        prove(work / "simulated_logic.v", routed, cells / "lib/sg13g2_stdcell_typ_1p20V_25C.lib",
              work, "routed")
    except (OSError, EquivalenceError) as error:
        stop(str(error))
    print(f"routed netlist proven equal to lna_test_ctrl in {netlist}")

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")


if __name__ == "__main__":
    main()
