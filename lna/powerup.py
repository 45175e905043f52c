"""Largest VCE, test-pin voltage and switch drive over the power-up cases."""

from pathlib import Path

import numpy as np

from lna.headroom import probe_names
from lna.netlist import probes
from lna.spice_data import DataError, read_wrdata

CASES = ("iref_step", "vcc_ramp", "vdd_first", "vcc_first")
PROBE_DECK = Path("benches/headroom.sp")
PREFIX = "xdut.xip."

# gate voltages that turn a switch or the detector on, NMOS gates to ground and PMOS gates from VCC
NMOS_GATES = ("sel_det", "sel_isense", "en_det")
PMOS_GATES = ("sel_det_n", "sel_isense_n", "en_det_n")


def node(name):
    return f"v({name})"


def read_case(path):
    """Every column of a wrdata file, named by its header."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path.name}: file not found (did the simulation run and reach its wrdata?)")
    header = path.read_text(errors="replace").split("\n", 1)[0].split()
    if not header or header[0].lower() != "time":
        raise DataError(f"{path.name}: header does not start with time")
    return read_wrdata(path, header[1:], scale="time")


def column(data, name, label):
    try:
        return data[name]
    except KeyError:
        raise DataError(f"{label}: {name} was not saved") from None


def case_figures(data, label, pairs):
    """Largest VCE, largest TEST voltage and largest on-drive of any switch gate in one case."""
    vce = []
    for collector, emitter in pairs:
        value = column(data, node(collector), label)
        if emitter != "0":
            value = value - column(data, node(emitter), label)
        vce.append(np.max(value))
    supply = column(data, "v(vcc)", label)
    drive = [column(data, node(PREFIX + gate), label) for gate in NMOS_GATES]
    drive += [supply - column(data, node(PREFIX + gate), label) for gate in PMOS_GATES]
    return {
        "vce": float(max(vce)),
        "test": float(np.max(np.abs(column(data, "v(test)", label)))),
        "drive": float(max(np.max(value) for value in drive)),
    }


def figures(directory, probe_deck=PROBE_DECK):
    probe_deck = Path(probe_deck)
    if not probe_deck.is_file():
        raise DataError(f"{probe_deck}: file not found")
    probe_text = probe_deck.read_text()
    names = probe_names(directory, probe_text)
    pairs = sorted({probes(probe_text)[name] for name in names})

    found = {}
    for case in CASES:
        filename = f"powerup_{case}.dat"
        found[case] = case_figures(read_case(Path(directory) / filename), filename, pairs)

    result = {f"vce_{case}_v": found[case]["vce"] for case in CASES}
    result["vce_max_v"] = max(values["vce"] for values in found.values())
    result["test_max_v"] = max(values["test"] for values in found.values())
    result["switch_drive_max_v"] = max(values["drive"] for values in found.values())
    return result
