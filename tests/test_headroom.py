import numpy as np
import pytest

from conftest import CELLS, DECK, printed_figures, run_post, truncate_last_line, write_wrdata_file
from lna.headroom import check_copies
from lna.netlist import npn_devices, probes, unprobed
from lna.spice_data import DataError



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


def write_run(directory, peaks, noref=(0.1, 0.2), open_reference=(0.3, 0.05)):
    (directory / "run.sp").write_text(DECK)
    (directory / "cells.spice").write_text(CELLS)
    time = np.linspace(0, 10e-9, 2001)
    for name, values in (("headroom.dat", peaks), ("headroom_noref.dat", noref),
                         ("headroom_open.dat", open_reference)):
        write_wrdata_file(directory / name, "time", time,
                          [(probe, peak * np.sin(2 * np.pi * 6e8 * time) ** 2)
                           for probe, peak in zip(("vce_leaf", "vce_mid"), values)])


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
    (tmp_path / "run.sp").write_text(DECK.replace("let vce_mid = v(q)\n", ""))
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

COPIES = """\
xrep_re1 rep_re1 0 0 rsil w=10e-6 l=5.285e-6 m=1 b=0
xrep_rb1 rep_rb1 0 0 rppd w=0.5e-6 l=4.54e-6 m=1 b=0
"""


@pytest.mark.parametrize("netlist", [CORE, EXTRACTED])
def test_copies_match_schematic_and_extracted_netlists(netlist):
    check_copies(DECK + COPIES, netlist)


@pytest.mark.parametrize("old, new", [("l=5.285e-6", "l=10.57e-6"), ("w=0.5e-6", "w=1e-6")])
def test_a_copy_of_another_size_fails(old, new):
    with pytest.raises(DataError, match="xrep_"):
        check_copies(DECK + COPIES.replace(old, new), CORE)


def test_a_copy_without_its_resistor_fails():
    with pytest.raises(DataError, match="0 rsil resistors between e1 and vss"):
        check_copies(DECK + COPIES, CORE.replace("XRE1 E1 VSS", "XRE1 E1 ISENSE"))


def test_a_garbled_size_fails():
    with pytest.raises(DataError, match="not a SPICE number"):
        check_copies(DECK + COPIES.replace("l=4.54e-6", "l=4.54x"), CORE)


def test_post_checks_the_copies(tmp_path):
    write_run(tmp_path, (1.0, 1.0))
    (tmp_path / "cells.spice").write_text(CELLS + CORE)
    (tmp_path / "run.sp").write_text(DECK + COPIES.replace("l=5.285e-6", "l=2.6425e-6"))
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and "xrep_re1" in result.stderr


def test_post_fails_without_the_open_reference_case(tmp_path):
    write_run(tmp_path, (1.0, 1.0))
    (tmp_path / "headroom_open.dat").unlink()
    result = run_post("headroom", tmp_path)
    assert result.returncode != 0 and result.stdout == ""
