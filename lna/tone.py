"""Amplitude and phase of one tone in a transient waveform."""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import CubicSpline

from lna.spice_data import DataError


@dataclass
class Tone:
    amplitude: float
    phase_deg: float


def tone(time, values, frequency, periods, start=None, points_per_period=64, max_step=0.1):
    """The tone `values` ~ amplitude cos(2 pi f t + phase) over whole periods.

    The window holds `periods` periods from `start`, or ends at the last time
    point when `start` is None. The simulator's uneven time points are
    resampled by a cubic spline onto an even grid, and a single-bin DFT over
    that grid rejects DC and every harmonic. Phase refers to t = 0. A window
    outside the data, or any step in it longer than `max_step` periods, is
    refused.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise DataError("time and values must be one-dimensional and of equal length")
    if len(time) < 4:
        raise DataError("too few time points for a tone")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise DataError("waveform holds a value that is not finite")
    if frequency <= 0 or int(periods) != periods or periods < 1:
        raise DataError("frequency must be positive and periods a whole number of at least 1")
    steps = np.diff(time)
    if np.any(steps < 0):
        raise DataError("time is not increasing")

    # repeated time points (breakpoints), keep the later value
    keep = np.append(steps > 0, True)
    time, values = time[keep], values[keep]

    # window
    period = 1 / frequency
    if start is None:
        start = time[-1] - periods * period
    stop = start + periods * period
    slack = 1e-6 * period
    if start < time[0] - slack or stop > time[-1] + slack:
        raise DataError(f"window {start:.6g} to {stop:.6g} s is outside the data "
                        f"({time[0]:.6g} to {time[-1]:.6g} s)")
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left"), len(time) - 1)
    if np.max(np.diff(time[first:last + 1])) > max_step * period:
        raise DataError(f"time step up to {np.max(np.diff(time[first:last + 1])):.3g} s in the window, "
                        f"longer than {max_step} of a period (data missing or step too coarse)")

    # even grid and single-bin DFT
    lo, hi = max(first - 3, 0), min(last + 4, len(time))
    spline = CubicSpline(time[lo:hi], values[lo:hi])
    count = int(periods) * points_per_period
    grid = start + np.arange(count) * (period / points_per_period)
    bin_value = 2 / count * np.sum(spline(grid) * np.exp(-2j * np.pi * frequency * grid))
    return Tone(float(np.abs(bin_value)), float(np.degrees(np.angle(bin_value))))


def gain_db(time, input_values, output_values, frequency, periods, start=None):
    """Gain in dB of the tone from an input to an output waveform on one time axis."""
    tone_in = tone(time, input_values, frequency, periods, start)
    tone_out = tone(time, output_values, frequency, periods, start)
    if tone_in.amplitude == 0:
        raise DataError("input tone has zero amplitude")
    return float(20 * np.log10(tone_out.amplitude / tone_in.amplitude))
