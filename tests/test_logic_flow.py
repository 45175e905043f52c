import os
import shutil
from pathlib import Path

import pytest

from conftest import CASES
from lna.flow_reports import ReportError, route_violations, worst_slacks
from lna.logic_equiv import EquivalenceError, kit_pins, prove, spice_to_verilog, verilog_ports

CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = CELLS / "lib/sg13g2_stdcell_typ_1p20V_25C.lib"


def timing_report(path, slacks):
    lines = [f"worst {check} slack {corner} = {value} ns" for (check, corner), value in slacks.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


# router's report

def test_two_markers_agree_with_the_log():
    assert route_violations(CASES / "route_drc_two.rpt", CASES / "route_two.log") == 2


def test_empty_report_of_a_clean_route(tmp_path):
    (tmp_path / "clean.rpt").write_text("")
    assert route_violations(tmp_path / "clean.rpt", CASES / "route_clean.log") == 0


def test_report_that_disagrees_with_the_log_fails(tmp_path):
    (tmp_path / "clean.rpt").write_text("")
    with pytest.raises(ReportError, match="lists 0 violations, the router's log 2"):
        route_violations(tmp_path / "clean.rpt", CASES / "route_two.log")
    with pytest.raises(ReportError, match="lists 2 violations, the router's log 0"):
        route_violations(CASES / "route_drc_two.rpt", CASES / "route_clean.log")


def test_missing_report_or_log_fails(tmp_path):
    with pytest.raises(ReportError, match="missing"):
        route_violations(tmp_path / "none.rpt", CASES / "route_clean.log")
    with pytest.raises(ReportError, match="missing"):
        route_violations(CASES / "route_drc_two.rpt", tmp_path / "none.log")


def test_unfinished_route_fails(tmp_path):
    log = tmp_path / "route.log"
    log.write_text("".join(line for line in (CASES / "route_two.log").open() if "DRT-0198" not in line))
    with pytest.raises(ReportError, match="no finished detailed route"):
        route_violations(CASES / "route_drc_two.rpt", log)


def test_garbled_marker_fails(tmp_path):
    report = tmp_path / "route.rpt"
    report.write_text((CASES / "route_drc_two.rpt").read_text().replace("bbox = (51.7350", "bbox = (51.73#0"))
    with pytest.raises(ReportError, match="not a violation marker"):
        route_violations(report, CASES / "route_two.log")


# timer's report

def test_worst_of_both_corners():
    assert worst_slacks(CASES / "logic_timing.rpt") == {"setup": 15.0077, "hold": 0.1758}


@pytest.mark.parametrize("slow, fast", [(-0.05, 0.2), (0.2, -0.05)])
def test_negative_slack_is_picked_at_either_corner(tmp_path, slow, fast):
    report = timing_report(tmp_path / "timing.rpt", {
        ("setup", "slow"): 3 * slow, ("hold", "slow"): slow,
        ("setup", "fast"): 3 * fast, ("hold", "fast"): fast})
    assert worst_slacks(report) == {"setup": pytest.approx(-0.15), "hold": -0.05}


def test_missing_corner_or_file_fails(tmp_path):
    report = timing_report(tmp_path / "timing.rpt", {
        ("setup", "slow"): 1.0, ("hold", "slow"): 0.2, ("setup", "fast"): 1.5})
    with pytest.raises(ReportError, match="lacks hold at fast"):
        worst_slacks(report)
    with pytest.raises(ReportError, match="missing"):
        worst_slacks(tmp_path / "none.rpt")


@pytest.mark.parametrize("bad", ["worst hold slack fast = 0.17x8 ns",
                                 "worst hold slack fast = 0.1758",
                                 "worst hold slack fast = 1000000000000000019884624838656.0000 ns",
                                 "worst hold slack fast = nan ns"])
def test_garbled_or_untimed_line_fails(tmp_path, bad):
    report = tmp_path / "timing.rpt"
    report.write_text((CASES / "logic_timing.rpt").read_text().replace(
        "worst hold slack fast = 0.1758 ns", bad))
    with pytest.raises(ReportError):
        worst_slacks(report)


def test_repeated_line_fails(tmp_path):
    report = tmp_path / "timing.rpt"
    report.write_text((CASES / "logic_timing.rpt").read_text() + "worst hold slack fast = 3.0 ns\n")
    with pytest.raises(ReportError, match="twice"):
        worst_slacks(report)


# equivalence of the simulated and the routed netlist

ROUTED = """\
module pair (CLK, RST_N, D, Q);
 input CLK;
 input RST_N;
 input [1:0] D;
 output [1:0] Q;
 wire clock;
 sg13g2_buf_2 tree (.A(CLK), .X(clock));
 sg13g2_dfrbpq_1 first (.CLK(clock), .D(D[0]), .RESET_B(RST_N), .Q(Q[0]));
 sg13g2_dfrbpq_1 second (.CLK(clock), .D(D[1]), .RESET_B(RST_N), .Q(Q[1]));
endmodule
"""

SIMULATED = """\
.subckt pair CLK RST_N D0 D1 Q0 Q1 VDD VSS
Xfirst Q0 CLK D0 RST_N VDD VSS sg13g2_dfrbpq_1
Xsecond Q1 CLK D1
+ RST_N VDD VSS sg13g2_dfrbpq_1
.ends pair
"""


@pytest.fixture(scope="module")
def kit():
    if not shutil.which("yosys"):
        pytest.fail("yosys is not installed")
    return kit_pins(CELLS / "spice/sg13g2_stdcell.spice")


def proof(tmp_path, kit, simulated, routed=ROUTED):
    (tmp_path / "routed.v").write_text(routed)
    gold = spice_to_verilog(simulated, "pair", kit, verilog_ports(routed))
    (tmp_path / "simulated.v").write_text(gold)
    prove(tmp_path / "simulated.v", tmp_path / "routed.v", LIBERTY, tmp_path, "pair", top="pair")


def test_equal_netlists_are_proven(tmp_path, kit):
    proof(tmp_path, kit, SIMULATED)


def test_swapped_bits_are_caught(tmp_path, kit):
    with pytest.raises(EquivalenceError, match="not shown equal"):
        proof(tmp_path, kit, SIMULATED.replace("Q0 CLK D0", "Q0 CLK D1").replace("Q1 CLK D1", "Q1 CLK D0"))


def test_inverted_clock_is_caught(tmp_path, kit):
    routed = ROUTED.replace("sg13g2_buf_2 tree (.A(CLK), .X(clock))", "sg13g2_inv_1 tree (.A(CLK), .Y(clock))")
    with pytest.raises(EquivalenceError, match="not shown equal"):
        proof(tmp_path, kit, SIMULATED, routed)


def test_missing_port_fails(tmp_path, kit):
    with pytest.raises(EquivalenceError, match="has ports"):
        proof(tmp_path, kit, SIMULATED.replace("Q0 Q1 VDD", "Q0 VDD"))
