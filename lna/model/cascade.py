"""Noisy two-port cascade of the model's blocks with scikit-rf."""

import numpy as np
import skrf

from lna.noise import BOLTZMANN, T0
from lna.spice_data import DataError, check_sweep
from lna.sparam import s_db

Z0 = 50.0
BAND = (3.1e9, 10.6e9)
SPOT = 6e9
PAD_F = 50e-15


def two_port(frequency, s, noise=None):
    """scikit-rf network on `frequency` (Hz) with its ABCD noise correlation matrix, if any."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)
    if noise is not None:
        noise = np.asarray(noise, dtype=complex)
        if noise.shape != (len(frequency), 2, 2):
            raise DataError(f"noise matrix of shape {noise.shape} for {len(frequency)} frequencies")
        network.noise = noise
        network.noise_freq = network.frequency
    return network


def shunt(frequency, admittance, noise_current=None):
    """A shunt admittance across the line, with the one-sided PSD (A^2/Hz) of its noise current."""
    y = np.asarray(admittance, dtype=complex) * Z0
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = -y / (2 + y)
    s[:, 0, 1] = s[:, 1, 0] = 2 / (2 + y)
    noise = None
    if noise_current is not None:
        noise = np.zeros((len(frequency), 2, 2), dtype=complex)
        noise[:, 1, 1] = noise_current
    return two_port(frequency, s, noise)


def pad(frequency, capacitance=PAD_F):
    return shunt(frequency, 2j * np.pi * np.asarray(frequency) * capacitance)


def chain(networks):
    """Cascade of two-ports in signal order; the first must carry noise or be noiseless."""
    if not any(network.noisy for network in networks):
        raise DataError("no block in the cascade carries noise")
    frequency = networks[0].f
    for network in networks[1:]:
        if len(network.f) != len(frequency) or np.any(network.f != frequency):
            raise DataError("blocks of the cascade are on different frequencies")
    result = networks[0]
    for network in networks[1:]:
        result = result ** network
    return result


def noise_factor(network, z_source=Z0):
    """Noise factor for a source impedance, from the ABCD correlation matrix."""
    c = network.n
    z = np.asarray(z_source, dtype=complex)
    power = (c[:, 0, 0] + 2 * np.real(np.conj(z) * c[:, 0, 1]) + np.abs(z) ** 2 * c[:, 1, 1]).real
    return 1 + power / (4 * BOLTZMANN * T0 * z.real)


def at(frequency, values, hertz):
    frequency = np.asarray(frequency, dtype=float)
    if not frequency[0] * (1 - 1e-9) <= hertz <= frequency[-1] * (1 + 1e-9):
        raise DataError(f"{hertz / 1e9:.4g} GHz is outside the model's frequencies")
    return float(np.interp(hertz, frequency, values))


def figures(network, band=BAND, spot=SPOT):
    """Band and spot figures of the cascade, keyed by their printed names."""
    frequency = network.f
    check_sweep(frequency, *band, what="model")
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    magnitude_db = s_db(network)
    nf_db = 10 * np.log10(noise_factor(network))
    return {
        "s21_min_db": float(np.min(magnitude_db[inside, 1, 0])),
        "s11_max_db": float(np.max(magnitude_db[inside, 0, 0])),
        "s22_max_db": float(np.max(magnitude_db[inside, 1, 1])),
        "nf_max_db": float(np.max(nf_db[inside])),
        "s21_6ghz_db": at(frequency, magnitude_db[:, 1, 0], spot),
        # noise power is interpolated, as for the whole IP's figure
        "nf_6ghz_db": float(10 * np.log10(at(frequency, noise_factor(network), spot))),
    }
