import numpy as np
import pytest

from conftest import CELLS, DECK, printed_figures, run_post, truncate_last_line, write_wrdata_file
from lna.headroom import Q3, Q4, check_copies, device_nodes
from lna.netlist import npn_devices, probes, unprobed
from lna.spice_data import DataError

# Q3 nested as in the IP, its base and collector reaching up to the toy deck's own level
IP_CELLS = CELLS.replace("xq3 out in 0 vss npn13G2 Nx=1\n", "xq3 out in 0 vss npn13G2 Nx=1\nxip c3 b3 vcas 0 ip\n") + """\
.subckt stage c b vcas vss
xq3 c b e3 vss npn13G2 Nx=10
xq4 out vcas c vss npn13G2 Nx=6
.ends
.subckt ip c b vcas vss
xout c b vcas vss stage
.ends
"""
IP_DECK = DECK.replace("let vce_mid = v(q)\n", "let vce_mid = v(q)\nlet vce_q3 = v(xdut.c3) - v(xdut.xip.xout.e3)\n"
                   "let vce_q4 = v(xdut.xip.xout.out) - v(xdut.c3)\n")
VCE_PROBES = ("vce_leaf", "vce_mid", "vce_q3", "vce_q4")
Q3_VECTORS = ("v(xdut.b3)", "v(xdut.c3)")
Q4_VECTORS = ("v(xdut.vcas)", "v(xdut.xip.xout.out)")

def test_devices_are_found_with_ngspice_node_names():
    devices = npn_devices(CELLS + DECK, "xdut")
    found = {(device.path, device.collector, device.emitter) for device in devices}
    assert found == {("xdut.x1.xq1", "xdut.n1", "q"), ("xdut.x1.xq2", "xdut.n1", "q"), ("xdut.xq3", "q", "0")}


def test_probes_cover_every_device():
    devices = npn_devices(CELLS + DECK, "xdut")
    assert probes(DECK) == {"vce_leaf": ("xdut.n1", "q"), "vce_mid": ("q", "0")}
    assert unprobed(devices, probes(DECK)) == []


def test_a_device_left_unprobed_is_reported():
    deck = DECK.replace("let vce_mid = v(q)\n", "")
    missing = unprobed(npn_devices(CELLS + deck, "xdut"), probes(deck))
    assert [device.path for device in missing] == ["xdut.xq3"]


def test_reversed_probe_does_not_count():
    deck = DECK.replace("v(xdut.n1) - v(q)", "v(q) - v(xdut.n1)")
    missing = unprobed(npn_devices(CELLS + deck, "xdut"), probes(deck))
    assert {device.path for device in missing} == {"xdut.x1.xq1", "xdut.x1.xq2"}


def test_unclosed_subcircuit_fails():
    with pytest.raises(DataError, match="not closed"):
        npn_devices(CELLS.replace(".ends\n.subckt mid", ".subckt mid"), "xdut")


def write_run(directory, peaks, noref=(0.1, 0.2), open_reference=(0.3, 0.05), vbc_peak=-0.5, vbc_q4_peak=-0.2):
    (directory / "run.sp").write_text(IP_DECK)
    (directory / "cells.spice").write_text(IP_CELLS)
    time = np.linspace(0, 10e-9, 2001)
    for name, values in (("headroom.dat", peaks), ("headroom_noref.dat", noref),
                         ("headroom_open.dat", open_reference)):
        write_wrdata_file(directory / name, "time", time,
                          [(probe, peak * np.sin(2 * np.pi * 6e8 * time) ** 2)
                           for probe, peak in zip(VCE_PROBES, values + (0.01, 0.02))])

    # the base swings 0.4 V about a point vbc_peak - 0.4 V from the collector
    base = 0.9 + 0.4 * np.sin(2 * np.pi * 6e8 * time)
    collector = np.full_like(time, 1.3 - vbc_peak)
    write_wrdata_file(directory / "headroom_q3.dat", "time", time,
                      list(zip(Q3_VECTORS, (base, collector))))

    # the cascode's base is held and its collector swings 0.1 V
    output = 1.6 - vbc_q4_peak + 0.1 * np.sin(2 * np.pi * 6e8 * time)
    write_wrdata_file(directory / "headroom_q4.dat", "time", time,
                      list(zip(Q4_VECTORS, (np.full_like(time, 1.5), output))))


@pytest.mark.parametrize("peaks, expected", [((1.2, 1.45), 1.45), ((1.45, 1.2), 1.45)])
def test_post_prints_the_largest_in_both_orders(tmp_path, peaks, expected):
    write_run(tmp_path, peaks)
    result = run_post("headroom", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["vce_max_v"] == pytest.approx(expected, abs=1e-3)
    assert figures["vce_max_noref_v"] == pytest.approx(0.2, abs=1e-3)
    assert figures["vce_max_iref_open_v"] == pytest.approx(0.3, abs=1e-3)


def test_post_fails_on_an_unprobed_device(tmp_path):
    write_run(tmp_path, (1.0, 1.0))
    (tmp_path / "run.sp").write_text(IP_DECK.replace("let vce_mid = v(q)\n", ""))
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and "without a VCE probe" in result.stderr


def test_post_fails_on_a_truncated_file(tmp_path):
    write_run(tmp_path, (1.0, 1.0))
    truncate_last_line(tmp_path / "headroom.dat")
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


CORE = """\
.subckt lna_input_stage RFIN FBI FBO VB1 VCAS1 OUT ISENSE VCCA VSS
XRE1 E1 VSS VSS rsil w=10e-6 l=5.285e-6 m=1 b=0
XRB1 VB1 FBI VSS rppd w=0.5e-6 l=4.54e-6 m=1 b=0
.ends
"""

EXTRACTED = """\
.subckt lna_input_stage RFIN FBI FBO VB1 VCAS1 OUT ISENSE VCCA VSS
X1 e1 VSS VSS rsil l=5.285u w=10u
X2 FBI VB1 VSS rppd l=4.54u w=0.5u b=0
.ends
"""

EXTRACTED_RC = """\
.subckt lna_input_stage RFIN FBI FBO VB1 VCAS1 OUT ISENSE VCCA VSS
X1 e1__emitter0xt1 VSS__label6xt4 VSS__label6xt3 rsil l=5.285u w=10u postsim=1
X2 FBI__label3xt0 VB1__label4xt0 VSS__label6xt5 rppd l=4.54u w=0.5u b=0 postsim=1
Rw6 e1__emitter0xn1 e1__emitter0xt1 1.92203
.ends
"""

COPIES = """\
xrep_re1 rep_re1 0 0 rsil w=10e-6 l=5.285e-6 m=1 b=0
xrep_rb1 rep_rb1 0 0 rppd w=0.5e-6 l=4.54e-6 m=1 b=0
"""


@pytest.mark.parametrize("netlist", [CORE, EXTRACTED, EXTRACTED_RC])
def test_copies_match_schematic_and_extracted_netlists(netlist):
    check_copies(DECK + COPIES, netlist)


@pytest.mark.parametrize("old, new", [("l=5.285e-6", "l=10.57e-6"), ("w=0.5e-6", "w=1e-6")])
def test_a_copy_of_another_size_fails(old, new):
    with pytest.raises(DataError, match="xrep_"):
        check_copies(DECK + COPIES.replace(old, new), CORE)


def test_a_piece_of_another_net_does_not_count():
    with pytest.raises(DataError, match="0 rsil resistors between e1 and vss"):
        check_copies(DECK + COPIES, EXTRACTED_RC.replace("VSS__label6xt4 VSS__label6xt3 rsil", "c1__a0 VSS__label6xt3 rsil"))


def test_a_copy_without_its_resistor_fails():
    with pytest.raises(DataError, match="0 rsil resistors between e1 and vss"):
        check_copies(DECK + COPIES, CORE.replace("XRE1 E1 VSS", "XRE1 E1 ISENSE"))


def test_a_garbled_size_fails():
    with pytest.raises(DataError, match="not a SPICE number"):
        check_copies(DECK + COPIES.replace("l=4.54e-6", "l=4.54x"), CORE)


def test_post_checks_the_copies(tmp_path):
    write_run(tmp_path, (1.0, 1.0))
    (tmp_path / "cells.spice").write_text(IP_CELLS + CORE)
    (tmp_path / "run.sp").write_text(IP_DECK + COPIES.replace("l=5.285e-6", "l=2.6425e-6"))
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and "xrep_re1" in result.stderr


def test_post_fails_without_the_open_reference_case(tmp_path):
    write_run(tmp_path, (1.0, 1.0))
    (tmp_path / "headroom_open.dat").unlink()
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_q3_is_found_through_the_hierarchy():
    assert device_nodes(IP_CELLS + IP_DECK, Q3) == ("xdut.b3", "xdut.c3")


def test_cascode_is_found_through_the_hierarchy():
    assert device_nodes(IP_CELLS + IP_DECK, Q4) == ("xdut.vcas", "xdut.xip.xout.out")


def test_post_fails_without_the_cascode_file(tmp_path):
    write_run(tmp_path, (1.0, 1.0))
    (tmp_path / "headroom_q4.dat").unlink()
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


@pytest.mark.parametrize("vbc_peak, vbc_q4_peak", [(0.35, -0.3), (-0.2, 0.25)])
def test_post_prints_base_less_collector_of_q3_and_the_cascode(tmp_path, vbc_peak, vbc_q4_peak):
    write_run(tmp_path, (1.0, 1.0), vbc_peak=vbc_peak, vbc_q4_peak=vbc_q4_peak)
    result = run_post("headroom", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["vbc_q3_max_v"] == pytest.approx(vbc_peak, abs=1e-3)
    assert figures["vbc_q4_max_v"] == pytest.approx(vbc_q4_peak, abs=1e-3)


def test_q3_columns_swapped_fail(tmp_path):
    write_run(tmp_path, (1.0, 1.0), vbc_peak=0.35)
    path = tmp_path / "headroom_q3.dat"
    lines = path.read_text().splitlines(keepends=True)
    lines[0] = lines[0].replace(Q3_VECTORS[0], "v(swap)").replace(Q3_VECTORS[1], Q3_VECTORS[0])
    path.write_text("".join(lines).replace("v(swap)", Q3_VECTORS[1]))
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and "headroom_q3.dat: header" in result.stderr


def test_post_fails_without_the_collector_vector(tmp_path):
    write_run(tmp_path, (1.0, 1.0))
    time = np.linspace(0, 10e-9, 11)
    write_wrdata_file(tmp_path / "headroom_q3.dat", "time", time, [(Q3_VECTORS[0], np.full_like(time, 0.9))])
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_post_fails_when_q3_is_not_in_the_netlist(tmp_path):
    write_run(tmp_path, (1.0, 1.0))
    (tmp_path / "cells.spice").write_text(IP_CELLS.replace("xq3 c b e3", "xq3b c b e3"))
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and "xdut.xip.xout.xq3: not in the netlist" in result.stderr
