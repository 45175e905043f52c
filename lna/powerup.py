"""Largest VCE, test-pin voltage and switch drive over the power-up cases, and VCE as IREF goes."""

from pathlib import Path

import numpy as np

from lna.headroom import probe_names
from lna.netlist import probes
from lna.spice_data import DataError, read_wrdata

CASES = ("iref_step", "vcc_ramp", "vdd_first", "vcc_first")
IREF_OFF_FILE = "iref_off.dat"
VCE_LIMIT = 1.5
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
    supply = column(data, "v(vcc)", label)
    drive = [column(data, node(PREFIX + gate), label) for gate in NMOS_GATES]
    drive += [supply - column(data, node(PREFIX + gate), label) for gate in PMOS_GATES]
    return {
        "vce": float(np.max(largest_vce(data, label, pairs))),
        "test": float(np.max(np.abs(column(data, "v(test)", label)))),
        "drive": float(max(np.max(value) for value in drive)),
    }


def probe_pairs(directory, probe_deck):
    probe_deck = Path(probe_deck)
    if not probe_deck.is_file():
        raise DataError(f"{probe_deck}: file not found")
    probe_text = probe_deck.read_text()
    names = probe_names(directory, probe_text)
    return sorted({probes(probe_text)[name] for name in names})


def largest_vce(data, label, pairs):
    """The largest VCE of any probed device at each time point."""
    largest = None
    for collector, emitter in pairs:
        value = column(data, node(collector), label)
        if emitter != "0":
            value = value - column(data, node(emitter), label)
        largest = value if largest is None else np.maximum(largest, value)
    return largest


def time_above(time, value, limit):
    """Total time over which value stands above limit, taking the samples as straight segments.

    The time comes from read_wrdata, which already refuses a scale that does not increase.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start, end = value[:-1], value[1:]
    step = np.diff(time)
    over_start, over_end = start > limit, end > limit

    # a segment that crosses the limit counts from or to its crossing
    span = np.where(over_start != over_end, np.abs(end - start), 1.0)
    crossing = np.where(over_start, start - limit, end - limit) / span
    fraction = np.where(over_start & over_end, 1.0, np.where(over_start != over_end, crossing, 0.0))
    return float(np.sum(step * fraction))


def iref_off_figures(directory, probe_deck=PROBE_DECK):
    """Largest VCE of any npn13G2, and how long it stands above 1.5 V, as IREF goes and comes back."""
    pairs = probe_pairs(directory, probe_deck)
    data = read_case(Path(directory) / IREF_OFF_FILE)
    largest = largest_vce(data, IREF_OFF_FILE, pairs)
    return {
        "vce_max_v": float(np.max(largest)),
        "vce_over_limit_us": 1e6 * time_above(data.scale, largest, VCE_LIMIT),
    }


def figures(directory, probe_deck=PROBE_DECK):
    pairs = probe_pairs(directory, probe_deck)

    found = {}
    for case in CASES:
        filename = f"powerup_{case}.dat"
        found[case] = case_figures(read_case(Path(directory) / filename), filename, pairs)

    result = {f"vce_{case}_v": found[case]["vce"] for case in CASES}
    result["vce_max_v"] = max(values["vce"] for values in found.values())
    result["test_max_v"] = max(values["test"] for values in found.values())
    result["switch_drive_max_v"] = max(values["drive"] for values in found.values())
    return result
