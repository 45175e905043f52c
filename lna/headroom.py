"""Largest collector-emitter voltage over every npn13G2 of the IP."""

from pathlib import Path

import numpy as np

from lna.netlist import npn_devices, probes, unprobed
from lna.spice_data import DataError, read_wrdata

DUT = "xdut"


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


def worst(directory, filename, names):
    data = read_wrdata(Path(directory) / filename, names, scale="time")
    peaks = {name: float(np.max(data[name])) for name in names}
    name = max(peaks, key=peaks.get)
    return peaks[name], name


def figures(directory):
    names = probe_names(directory)
    vce_max, _ = worst(directory, "headroom.dat", names)
    vce_noref, _ = worst(directory, "headroom_noref.dat", names)
    vce_open, _ = worst(directory, "headroom_open.dat", names)
    return {"vce_max_v": vce_max, "vce_max_noref_v": vce_noref, "vce_max_iref_open_v": vce_open}
