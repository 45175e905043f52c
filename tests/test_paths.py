import pytest

from conftest import CASES
from lna import paths
from lna.spice_data import DataError

EXTRACTED = (CASES / "paths_extracted.spice").read_text()
SCHEMATIC = (CASES / "paths_schematic.spice").read_text()

PATHS = {
    "plate_base": ("C1.top", "Q1+Q2.b"),
    "emitter_re": ("Q1+Q2.e", "RE.p"),
    "load_collector": ("RL.m", "Q1.c"),
    "in_plate": ("IN", "C1.bottom"),
}

# by hand: two 2 ohm wires in parallel; 0.4 + 0.25 in series less RE's two contact ends of
# 4.5 ohm um / 10 um; 6 ohm less RL's end of 4.5 ohm um / 1 um; RE's foot, 0.6 ohm beside the
# 1400 ohm round the VSS mesh, less its end; RL's bulk, 400 ohm beside 1000.6 ohm
RE_END = 4.5 / 10
RL_END = 4.5 / 1
KNOWN = {
    "path_plate_base_ohm": 1.0,
    "path_emitter_re_ohm": 0.65 - RE_END,
    "path_emitter_re_total_ohm": 0.65,
    "path_load_collector_ohm": 6.0 - RL_END,
    "path_load_collector_total_ohm": 6.0,
    "path_in_plate_ohm": 0.25,
    "vss_max_ohm": 0.6 * 1400 / 1400.6 - RE_END,
    "vss_bulk_max_ohm": 400 * 1000.6 / 1400.6,
}


def measure(extracted=EXTRACTED, schematic=SCHEMATIC):
    figures, _ = paths.measure("probe_cell", extracted, schematic, PATHS)
    return figures


def test_known_resistances():
    figures = measure()
    assert set(figures) == set(KNOWN)
    for name, value in KNOWN.items():
        assert figures[name] == pytest.approx(value, rel=1e-9), name


def test_doubled_wire_doubles_the_path():
    figures = measure(EXTRACTED.replace("Rw8 C C__label4xt0 6.0", "Rw8 C C__label4xt0 12.0"))
    assert figures["path_load_collector_total_ohm"] == pytest.approx(12.0)
    assert figures["path_load_collector_ohm"] == pytest.approx(12.0 - RL_END)


def test_lost_parallel_wire_doubles_the_path():
    figures = measure(EXTRACTED.replace("Rw1 A A__label1xt0 2.0\n", ""))
    assert figures["path_plate_base_ohm"] == pytest.approx(2.0)


def test_worst_of_two_emitters_in_either_order():
    split = EXTRACTED.replace("X2 C A E VSS", "X2 C A E__emitter0xt5 VSS") + ""
    near = split.replace("Rw10 ", "Rw11 E__emitter0xt5 E 0.1\nRw10 ")
    far = split.replace("Rw10 ", "Rw11 E__emitter0xt5 E 0.9\nRw10 ")
    assert measure(near)["path_emitter_re_ohm"] == pytest.approx(0.1 + 0.65 - RE_END)
    assert measure(far)["path_emitter_re_ohm"] == pytest.approx(0.9 + 0.65 - RE_END)
    swapped = far.replace("X1 C A E VSS", "X1 C A E__emitter0xt5 VSS").replace(
        "X2 C A E__emitter0xt5 VSS", "X2 C A E VSS")
    assert measure(swapped)["path_emitter_re_ohm"] == pytest.approx(0.9 + 0.65 - RE_END)


def test_resistor_ends_in_either_order():
    turned = EXTRACTED.replace("X4 C__label4xt0 OUT__label5xt0", "X4 OUT__label5xt0 C__label4xt0")
    assert measure(turned)["path_load_collector_ohm"] == pytest.approx(6.0 - RL_END)


def test_vss_worst_terminal_is_found():
    _, pairs = paths.measure("probe_cell", EXTRACTED, SCHEMATIC, PATHS)
    assert pairs["vss_max_ohm"] == ["VSS__label3xt0", "VSS"]
    assert pairs["vss_bulk_max_ohm"] == ["VSS__label3xt2", "VSS"]


def test_missing_device_fails():
    lines = [line for line in EXTRACTED.splitlines() if not line.startswith("X3 ")]
    with pytest.raises(DataError, match="RE: 1 in the schematic, 0 extracted"):
        measure("\n".join(lines))


def test_missing_net_wire_fails():
    cut = EXTRACTED.replace("Rw0 A A__label1xt0 2.0\n", "").replace("Rw1 A A__label1xt0 2.0\n", "")
    with pytest.raises(DataError, match="net a has no wire resistance"):
        measure(cut)
    plate_only = EXTRACTED.replace("Rw0 A A__label1xt0 2.0\n", "Rw0 A A__label1xn1 2.0\n").replace(
        "Rw1 A A__label1xt0 2.0\n", "")
    with pytest.raises(DataError, match="A__label1xt0 has no wire resistor"):
        measure(plate_only)


def test_net_left_whole_fails():
    whole = EXTRACTED.replace("X4 C__label4xt0", "X4 C").replace("Rw8 C C__label4xt0 6.0\n", "")
    with pytest.raises(DataError, match="net c has no wire resistance"):
        measure(whole)


def test_open_between_pieces_fails():
    open_net = EXTRACTED.replace("Rw9 IN IN__label2xt0 0.25",
                                 "Rw9 IN IN__label2xn1 0.25\nRw12 IN__label2xt0 IN__label2xn2 0.1")
    with pytest.raises(DataError, match="no wire path"):
        measure(open_net)


@pytest.mark.parametrize("garbled, message", [
    ("Rw8 C C__label4xt0 6.0x?", "not a number"),
    ("Rw8 C C__label4xt0", "resistor line not understood"),
    ("Rw8 C C__label4xt0 -1.5", "resistance"),
])
def test_garbled_resistor_fails(garbled, message):
    with pytest.raises(DataError, match=message):
        measure(EXTRACTED.replace("Rw8 C C__label4xt0 6.0", garbled))


def test_doubled_foot_wire_shows_in_vss_max():
    figures = measure(EXTRACTED.replace("Rw4 VSS VSS__label3xt0 0.6", "Rw4 VSS VSS__label3xt0 1.2"))
    assert figures["vss_max_ohm"] == pytest.approx(1.2 * 1400 / 1401.2 - RE_END)


def test_wire_below_the_contact_ends_fails():
    short = EXTRACTED.replace("Rw8 C C__label4xt0 6.0", "Rw8 C C__label4xt0 3.0")
    with pytest.raises(DataError, match="less than the 4.5 ohm of the resistor's own contact ends"):
        measure(short)


def test_truncated_netlist_fails():
    with pytest.raises(DataError, match="not closed"):
        measure(EXTRACTED[: len(EXTRACTED) // 2])


def test_other_cell_fails():
    with pytest.raises(DataError, match="no subcircuit probe_cell"):
        measure(EXTRACTED.replace("probe_cell", "nokit_cell"))


def test_command_prints_figures_and_refuses_a_missing_file(tmp_path, capsys, monkeypatch):
    extracted = tmp_path / "cells.spice"
    extracted.write_text(EXTRACTED)
    schematic = tmp_path / "probe_cell.spice"
    schematic.write_text(SCHEMATIC)
    monkeypatch.setitem(paths.PATHS, "probe_cell", PATHS)
    assert paths.main(["probe_cell", "--netlist", str(extracted), "--schematic", str(schematic)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["path_plate_base_ohm"]) == pytest.approx(1.0)
    assert paths.main(["probe_cell", "--netlist", str(tmp_path / "none.spice"),
                       "--schematic", str(schematic)]) == 1
