"""Noise figure from ngspice .noise output."""

from pathlib import Path

import numpy as np

from lna.spice_data import DataError, band_frequencies, check_sweep, read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
RSOURCE = 50.0
BAND = (3.1e9, 10.6e9)
NOISE_FILE = "noise.dat"
VECTORS = ("inoise_spectrum", "onoise_spectrum")


def read_noise(path, span=BAND):
    """Frequency and input-referred noise density (V/sqrt(Hz)) from a noise run.

    The sweep must cover `span`, unless it is None (a run at a few frequencies).
    """
    data = read_wrdata(path, VECTORS)
    label = Path(path).name
    if span is not None:
        check_sweep(data.scale, *span, what=label)
    for name in VECTORS:
        if np.any(data[name] <= 0):
            raise DataError(f"{label}: {name} is not positive")

    # With sqrnoise set ngspice writes V^2/Hz under the same names, which
    # would read as a noiseless circuit, so such values are refused.
    if np.any(data["inoise_spectrum"] < 1e-15):
        raise DataError(f"{label}: inoise_spectrum below 1e-15 V/sqrt(Hz), "
                        f"looks like V^2/Hz (unset sqrnoise)")
    return data.scale, data["inoise_spectrum"]


def noise_factor(inoise, rsource=RSOURCE):
    """IEEE noise factor, source at 290 K, for noise referred to the source EMF.

    The source resistor must be noiseless in the run (noisy=0), so that inoise
    holds the circuit's own noise only.
    """
    return 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * rsource)


def noise_figure_db(inoise, rsource=RSOURCE):
    return 10 * np.log10(noise_factor(inoise, rsource))


def nf_at_db(frequency, inoise, at=6e9, rsource=RSOURCE):
    """Noise figure at one frequency, the noise power interpolated linearly."""
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= at <= frequency[-1] * (1 + 1e-9):
        raise DataError(f"{at / 1e9:.6g} GHz is outside the noise data "
                        f"({frequency[0] / 1e9:.6g} to {frequency[-1] / 1e9:.6g} GHz)")
    power = np.interp(at, frequency, np.asarray(inoise) ** 2)
    return float(noise_figure_db(np.sqrt(power), rsource))


def nf_max_db(frequency, inoise, band=BAND, rsource=RSOURCE):
    """Greatest noise figure over the band, edges included."""
    points = band_frequencies(frequency, *band)
    power = np.interp(points, frequency, np.asarray(inoise) ** 2)
    return float(np.max(noise_figure_db(np.sqrt(power), rsource)))


def figures(directory="."):
    frequency, inoise = read_noise(Path(directory) / NOISE_FILE)
    return {"nf_max_db": nf_max_db(frequency, inoise)}
