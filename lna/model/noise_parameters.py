"""Two-port noise parameters fitted from noise factors at several source impedances."""

from dataclasses import dataclass

import numpy as np

from lna.spice_data import DataError

Z0 = 50.0
LEAST_SOURCES = 4

# ngspice writes nine significant digits and the noise form is exact for a
# linear two-port, so a worse fit means the runs do not belong together
RESIDUAL_LIMIT = 1e-4
CONDITION_LIMIT = 1e8


class FitError(DataError):
    """Noise parameters that cannot be fitted or make no physical sense."""


@dataclass
class NoiseParameters:
    frequency: np.ndarray
    fmin: np.ndarray          # noise factor, not dB
    rn: np.ndarray            # ohm
    y_opt: np.ndarray         # siemens
    residual: float           # largest |F fitted - F| / F over all points

    @property
    def z_opt(self):
        return 1 / self.y_opt

    @property
    def gamma_opt(self):
        return (self.z_opt - Z0) / (self.z_opt + Z0)

    def factor(self, z_source):
        """Noise factor from a source impedance (scalar or one per frequency)."""
        y_source = 1 / np.asarray(z_source, dtype=complex)
        return self.fmin + self.rn / y_source.real * np.abs(y_source - self.y_opt) ** 2

    def correlation(self):
        """ABCD noise correlation matrix (points x 2 x 2), one-sided, in scikit-rf's units."""
        return correlation_matrix(self.fmin, self.rn, self.y_opt)


def correlation_matrix(fmin, rn, y_opt):
    from lna.noise import BOLTZMANN, T0
    fmin, rn, y_opt = np.broadcast_arrays(np.asarray(fmin, dtype=float), np.asarray(rn, dtype=float),
                                          np.asarray(y_opt, dtype=complex))
    cross = (fmin - 1) / 2 - rn * np.conj(y_opt)
    matrix = np.empty(fmin.shape + (2, 2), dtype=complex)
    matrix[..., 0, 0] = rn
    matrix[..., 0, 1] = cross
    matrix[..., 1, 0] = np.conj(cross)
    matrix[..., 1, 1] = rn * np.abs(y_opt) ** 2
    return 4 * BOLTZMANN * T0 * matrix


def fit(frequency, z_sources, factors):
    """Fmin, Rn and Yopt at each frequency from noise factors at several sources.

    `z_sources` and `factors` are (sources x points). We use Lane's linear form
    F = A + B Gs + (C + B Bs^2 + D Bs) / Gs, with admittances normalised to
    1/50 ohm so that the four columns stay of one size.
    """
    frequency = np.asarray(frequency, dtype=float)
    z_sources = np.atleast_2d(np.asarray(z_sources, dtype=complex))
    factors = np.atleast_2d(np.asarray(factors, dtype=float))
    if z_sources.shape != factors.shape or z_sources.shape[1] != len(frequency):
        raise FitError(f"source impedances {z_sources.shape} and noise factors {factors.shape} "
                       f"do not match {len(frequency)} frequencies")
    count = z_sources.shape[0]
    if count < LEAST_SOURCES:
        raise FitError(f"{count} source impedances; the fit needs at least {LEAST_SOURCES}")
    if not np.all(np.isfinite(factors)) or np.any(factors < 1):
        raise FitError("a noise factor is below 1 or not finite")
    y_norm = Z0 / z_sources
    if np.any(y_norm.real <= 0):
        raise FitError("a source has no resistive part")

    fmin = np.empty(len(frequency))
    rn = np.empty(len(frequency))
    y_opt = np.empty(len(frequency), dtype=complex)
    residual = 0.0
    for point, hertz in enumerate(frequency):
        g, b = y_norm[:, point].real, y_norm[:, point].imag
        f = factors[:, point]
        columns = np.column_stack([np.ones(count), g + b ** 2 / g, 1 / g, b / g])
        condition = np.linalg.cond(columns)
        if not np.isfinite(condition) or condition > CONDITION_LIMIT:
            raise FitError(f"{hertz / 1e9:.4g} GHz: the sources do not span the fit (condition {condition:.3g}); "
                           f"two of them may coincide")
        (a, rn_norm, c, d), *_ = np.linalg.lstsq(columns, f, rcond=None)
        residual = max(residual, float(np.max(np.abs(columns @ (a, rn_norm, c, d) - f) / f)))

        if rn_norm <= 0:
            raise FitError(f"{hertz / 1e9:.4g} GHz: fitted Rn is {rn_norm * Z0:.4g} ohm")
        b_opt = -d / (2 * rn_norm)
        g_squared = c / rn_norm - b_opt ** 2
        if g_squared <= 0:
            raise FitError(f"{hertz / 1e9:.4g} GHz: fitted optimum source has no conductance")
        g_opt = np.sqrt(g_squared)
        fmin[point] = a + 2 * rn_norm * g_opt
        rn[point] = rn_norm * Z0
        y_opt[point] = (g_opt + 1j * b_opt) / Z0
        if fmin[point] < 1:
            raise FitError(f"{hertz / 1e9:.4g} GHz: fitted Fmin is {fmin[point]:.6g}, below 1")

    if residual > RESIDUAL_LIMIT:
        raise FitError(f"noise factors depart from the fit by up to {residual:.3g} (relative)")
    return NoiseParameters(frequency, fmin, rn, y_opt, residual)
