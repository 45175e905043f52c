"""Transient gain of the whole IP at the tones of the function testbench."""

from pathlib import Path

import numpy as np

from lna.spice_data import DataError, read_wrdata
from lna.tone import tone

TONES_HZ = (3.1e9, 6.0e9, 10.6e9)
# 10 ns holds whole periods of all three tones, so they do not leak into each other
WINDOW_S = 10e-9


def tone_gains(time, source, output, tones=TONES_HZ, window=WINDOW_S):
    """Gain in dB of each tone from the port's available voltage to the output.

    `source` is the open-circuit EMF behind the 50 ohm input port, so the
    available voltage at the port is half its amplitude. The window is the last
    `window` seconds, which must hold whole periods of every tone.
    """
    gains = {}
    for frequency in tones:
        periods = round(window * frequency)
        if abs(periods - window * frequency) > 1e-6:
            raise DataError(f"{window:g} s is no whole number of periods at {frequency / 1e9:g} GHz")
        emf = tone(time, source, frequency, periods).amplitude
        if emf == 0:
            raise DataError(f"no input tone at {frequency / 1e9:g} GHz")
        out = tone(time, output, frequency, periods).amplitude
        gains[frequency] = float(20 * np.log10(out / (emf / 2)))
    return gains


def figures(directory):
    data = read_wrdata(Path(directory) / "function.dat", ["v(src1)", "v(p2)"], scale="time")
    gains = tone_gains(data.scale, data["v(src1)"], data["v(p2)"])
    result = {"gain_db": min(gains.values())}
    for frequency, gain in gains.items():
        result[f"gain_{frequency / 1e9:g}ghz_db".replace(".", "p")] = gain
    return result
