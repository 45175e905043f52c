"""Loop gain by double injection (Middlebrook) and its stability figures."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lna.spice_data import DataError, check_sweep, read_wrdata

SPAN = (0.01e9, 100e9)
VOLTAGES = ("v_fwd", "v_ret")
CURRENTS = ("i_fwd", "i_ret")
LOOPS = ("input", "output")


@dataclass
class LoopFigures:
    phase_margin_deg: float
    peak_db: float
    return_min_db: float
    crossings: list


def double_injection(tv, ti):
    tv = np.asarray(tv)
    ti = np.asarray(ti)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise DataError("Tv + Ti + 2 is zero, the injections do not belong to one loop")
    return (tv * ti - 1) / denominator


def loop_gain(v_fwd, v_ret, i_fwd, i_ret):
    """Loop gain T from the voltage and the current injection.

    The loop is broken at one node into a forward side (into the amplifier)
    and a return side (from the feedback path). The voltage run puts a series
    source between them, positive at the forward side, and records v_fwd and
    v_ret. The current run injects a shunt current at the joined node and
    records i_fwd and i_ret, each flowing from that node into its side. Then

        Tv = -v_ret / v_fwd,   Ti = i_ret / i_fwd,   T = (Tv Ti - 1) / (Tv + Ti + 2)

    and T is positive at low frequency for negative feedback.
    """
    if np.any(np.asarray(v_fwd) == 0) or np.any(np.asarray(i_fwd) == 0):
        raise DataError("zero forward-side voltage or current, the loop is not driven")
    return double_injection(-np.asarray(v_ret) / v_fwd, np.asarray(i_ret) / i_fwd)


def read_loop(directory, loop):
    """Frequency and loop gain T from loop_<loop>_v.dat and loop_<loop>_i.dat."""
    directory = Path(directory)
    voltage = read_wrdata(directory / f"loop_{loop}_v.dat", VOLTAGES, complex_values=True)
    current = read_wrdata(directory / f"loop_{loop}_i.dat", CURRENTS, complex_values=True)
    if len(voltage) != len(current) or np.any(voltage.scale != current.scale):
        raise DataError(f"loop_{loop}_v.dat and loop_{loop}_i.dat have different frequency points")
    check_sweep(voltage.scale, *SPAN, what=f"loop_{loop}_v.dat")
    gain = loop_gain(voltage["v_fwd"], voltage["v_ret"], current["i_fwd"], current["i_ret"])
    return voltage.scale, gain


def loop_figures(frequency, gain):
    """Phase margin at every 0 dB crossing, peak |T| and least |1 + T|.

    The phase is unwrapped from the first point, and the margin at a crossing
    is 180 less the phase's distance from zero, so a lagging loop and a
    leading one both lose margin as they turn towards -1. A loop that never
    reaches 0 dB has a margin of 180.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if np.any(gain == 0):
        raise DataError("loop gain is exactly zero at some frequency")
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude_db[-1] >= 0:
        raise DataError(f"loop gain is still {magnitude_db[-1]:.2f} dB at "
                        f"{frequency[-1] / 1e9:.6g} GHz, the sweep ends before its last crossing")

    # crossings, interpolated in log frequency
    crossings = []
    above = magnitude_db >= 0
    for index in np.flatnonzero(above[:-1] != above[1:]):
        fraction = -magnitude_db[index] / (magnitude_db[index + 1] - magnitude_db[index])
        log_f = np.log(frequency[index]) + fraction * np.log(frequency[index + 1] / frequency[index])
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossings.append((float(np.exp(log_f)), float(180 - abs(crossing_phase))))

    margin = min(pm for _, pm in crossings) if crossings else 180.0
    return LoopFigures(
        phase_margin_deg=margin,
        peak_db=float(np.max(magnitude_db)),
        return_min_db=float(np.min(20 * np.log10(np.abs(1 + gain)))),
        crossings=crossings,
    )


def figures(directory="."):
    """Printed figures of both loops."""
    result = {}
    for loop in LOOPS:
        found = loop_figures(*read_loop(directory, loop))
        result[f"pm_{loop}_deg"] = found.phase_margin_deg
        result[f"loop_{loop}_peak_db"] = found.peak_db
        result[f"loop_{loop}_return_min_db"] = found.return_min_db
    return result
