"""Two-port S-parameters from the two AC runs of the sparam testbench."""

from pathlib import Path

import numpy as np
import skrf

from lna.spice_data import DataError, band_frequencies, check_sweep, read_wrdata

Z0 = 50.0
BAND = (3.1e9, 10.6e9)
STABILITY_SPAN = (0.1e9, 20e9)
DB_FLOOR = -200.0
PORT_FILES = ("sparam_port1.dat", "sparam_port2.dat")
VECTORS = ("v(p1)", "v(p2)", "v(src1)", "v(src2)")


class PortOrderError(DataError):
    """The run for one port was driven from the other port."""


def incident_wave(run, port, path="run"):
    """Incident wave at the driven port, after checking which port was driven.

    Each port is an EMF (node srcN) behind Z0, so the incident wave is half the
    EMF whatever its value. The other port's EMF must be zero.
    """
    driven = run[f"v(src{port})"]
    other = run[f"v(src{3 - port})"]
    if np.any(np.abs(driven) == 0):
        raise PortOrderError(f"{path}: port {port} is not driven (v(src{port}) is zero), "
                             f"so the port order is reversed or the source is off")
    if np.any(np.abs(other) > 1e-6 * np.abs(driven)):
        raise PortOrderError(f"{path}: port {3 - port} is driven too (v(src{3 - port}) is not zero), "
                             f"so the port order is reversed")
    return driven / 2


def s_matrix(run1, run2, names=("port 1 run", "port 2 run")):
    """S matrix (points x 2 x 2) from the port-1 and port-2 runs."""
    s = np.empty((len(run1), 2, 2), dtype=complex)
    for port, run, name in ((1, run1, names[0]), (2, run2, names[1])):
        incident = incident_wave(run, port, name)
        for node in (1, 2):
            voltage = run[f"v(p{node})"]
            s[:, node - 1, port - 1] = (voltage - (incident if node == port else 0)) / incident
    return s


def read_network(directory="."):
    """skrf Network of the DUT from the two run files in `directory`."""
    directory = Path(directory)
    runs = [read_wrdata(directory / name, VECTORS, complex_values=True) for name in PORT_FILES]
    if len(runs[0]) != len(runs[1]) or np.any(runs[0].scale != runs[1].scale):
        raise DataError(f"{PORT_FILES[0]} and {PORT_FILES[1]} have different frequency points")
    check_sweep(runs[0].scale, *STABILITY_SPAN, what=PORT_FILES[0])
    s = s_matrix(*runs, names=PORT_FILES)
    frequency = skrf.Frequency.from_f(runs[0].scale, unit="Hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0)


def over(network, low, high):
    """The network on [low, high], edges included, interpolated in magnitude and phase."""
    points = band_frequencies(network.f, low, high)
    return network.interpolate(skrf.Frequency.from_f(points, unit="Hz"), coords="polar")


def s_db(network):
    """|S| in dB, floored at DB_FLOOR so that an exact match stays a number.

    The files hold nine significant digits, so S parameters below about
    -160 dB are rounding noise anyway.
    """
    return np.maximum(20 * np.log10(np.maximum(np.abs(network.s), 1e-300)), DB_FLOOR)


def delta(network):
    s = network.s
    return np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])


def figures(network, band=BAND, span=STABILITY_SPAN):
    """Band and stability figures, keyed by their printed names."""
    inband = over(network, *band)
    magnitude_db = s_db(inband)
    s21_db = magnitude_db[:, 1, 0]
    wide = over(network, *span)
    stability = wide.stability
    if not np.all(np.isfinite(stability)):
        raise DataError("Rollett K is infinite (S12 or S21 is exactly zero)")
    return {
        "s21_min_db": float(np.min(s21_db)),
        "s11_max_db": float(np.max(magnitude_db[:, 0, 0])),
        "s22_max_db": float(np.max(magnitude_db[:, 1, 1])),
        "k_min": float(np.min(stability)),
        "delta_max": float(np.max(delta(wide))),
        "flatness_db": float(np.max(s21_db) - np.min(s21_db)),
    }
