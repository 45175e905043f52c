"""Largest collector-emitter voltage over every npn13G2 of the IP."""

import re
from pathlib import Path

import numpy as np

from lna.netlist import npn_devices, parse, probes, split_instance, unprobed
from lna.spice_data import DataError, read_wrdata

DUT = "xdut"
Q3 = "xdut.xip.xout.xq3"
Q3_FILE = "headroom_q3.dat"
Q4 = "xdut.xip.xout.xq4"
Q4_FILE = "headroom_q4.dat"

# resistor copies in the deck, by the cell and the two nets of the resistor that each stands for
COPIES = {
    "re1": ("lna_input_stage", {"e1", "vss"}),
    "riso": ("lna_input_stage", {"e1", "isense"}),
    "rb1": ("lna_input_stage", {"vb1", "fbi"}),
    "re3": ("lna_output_stage", {"e3", "vss"}),
    "re2": ("lna_output_stage", {"b3", "vss"}),
    "rc2": ("lna_output_stage", {"vcca", "c2"}),
    "rb2": ("lna_output_stage", {"vb2", "fbi"}),
}
COPY = re.compile(r"^\s*xrep_(\w+)\s+(.*)$", re.I | re.M)
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, None: 1.0}


def probe_names(directory, probe_text=None):
    """The VCE probes in the order they are declared, checked against the run's netlist.

    The probes are the run's own deck's unless probe_text gives another deck's.
    """
    directory = Path(directory)
    deck = directory / "run.sp"
    if not deck.is_file():
        raise DataError("run.sp: file not found")
    deck_text = deck.read_text()
    netlist_text = deck_text
    cells = directory / "cells.spice"
    if cells.is_file():
        netlist_text = cells.read_text() + "\n" + deck_text
    probe_pairs = probes(deck_text if probe_text is None else probe_text)
    if not probe_pairs:
        raise DataError("no 'let vce_NAME = v(C) - v(E)' probes")
    missing = unprobed(npn_devices(netlist_text, DUT), probe_pairs)
    if missing:
        listed = ", ".join(f"{device.path} ({device.collector}, {device.emitter})" for device in missing[:8])
        raise DataError(f"{len(missing)} npn13G2 without a VCE probe: {listed}")
    return list(probe_pairs)


def spice_value(text):
    match = VALUE.match(text.lower())
    if not match:
        raise DataError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2)]


def sizes(words, label):
    params = dict(word.split("=", 1) for word in words if "=" in word)
    if "w" not in params or "l" not in params:
        raise DataError(f"{label}: no w and l")
    return spice_value(params["w"]), spice_value(params["l"])


def check_copies(deck_text, netlist_text):
    """Each resistor copy in the deck must have the size of the resistor it stands for."""
    subckts, _ = parse(netlist_text)
    for name, rest in COPY.findall(deck_text):
        name = name.lower()
        if name not in COPIES:
            raise DataError(f"xrep_{name}: no resistor listed for this copy")
        cell, nets = COPIES[name]
        words = rest.lower().split()
        nodes, model = split_instance(["xrep"] + words)
        if cell not in subckts:
            raise DataError(f"xrep_{name}: cell {cell} not in the netlist")
        found = []
        for line in subckts[cell][1]:
            line_nodes, line_model = split_instance(line)
            # an RC extraction puts terminals on pieces of the net (e1__emitter0xt1)
            if line_model == model and {node.split("__")[0] for node in line_nodes[:2]} == nets:
                found.append(line)
        if len(found) != 1:
            raise DataError(f"xrep_{name}: {len(found)} {model} resistors between {' and '.join(sorted(nets))} in {cell}")
        copy = sizes(words, f"xrep_{name}")
        drawn = sizes(found[0], f"{cell} {found[0][0]}")
        if any(abs(a - b) > 1e-3 * b for a, b in zip(copy, drawn)):
            raise DataError(f"xrep_{name}: w, l = {copy} but {cell} {found[0][0]} has {drawn}")


def device_nodes(netlist_text, path):
    """A transistor's base and collector as ngspice names them."""
    for device in npn_devices(netlist_text, DUT):
        if device.path == path:
            return device.base, device.collector
    raise DataError(f"{path}: not in the netlist")


def vbc_max(directory, filename, base, collector):
    """Greatest base-collector voltage over the run; positive is forward bias."""
    vectors = [f"v({base})", f"v({collector})"]
    data = read_wrdata(Path(directory) / filename, vectors, scale="time")
    return float(np.max(data[vectors[0]] - data[vectors[1]]))


def worst(directory, filename, names):
    data = read_wrdata(Path(directory) / filename, names, scale="time")
    peaks = {name: float(np.max(data[name])) for name in names}
    name = max(peaks, key=peaks.get)
    return peaks[name], name


def figures(directory):
    names = probe_names(directory)
    directory = Path(directory)
    cells = directory / "cells.spice"
    deck_text = (directory / "run.sp").read_text()
    netlist_text = (cells.read_text() if cells.is_file() else "") + "\n" + deck_text
    check_copies(deck_text, netlist_text)
    vce_max, _ = worst(directory, "headroom.dat", names)
    vce_noref, _ = worst(directory, "headroom_noref.dat", names)
    vce_open, _ = worst(directory, "headroom_open.dat", names)
    vbc_q3 = vbc_max(directory, Q3_FILE, *device_nodes(netlist_text, Q3))
    vbc_q4 = vbc_max(directory, Q4_FILE, *device_nodes(netlist_text, Q4))
    return {"vce_max_v": vce_max, "vce_max_noref_v": vce_noref, "vce_max_iref_open_v": vce_open,
            "vbc_q3_max_v": vbc_q3, "vbc_q4_max_v": vbc_q4}
