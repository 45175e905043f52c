"""Input third-order intercept from a two-tone transient."""

from pathlib import Path

import numpy as np

from lna.spice_data import DataError, read_wrdata
from lna.tone import tone

LOW_HZ, HIGH_HZ = 5.9e9, 6.1e9
# 10 ns holds whole periods of both tones and of both third-order products
WINDOW_S = 10e-9
LOAD_OHM = 50.0


def dbm(amplitude, resistance=LOAD_OHM):
    return float(10 * np.log10(amplitude ** 2 / (2 * resistance) / 1e-3))


def intercept(time, source, output, low=LOW_HZ, high=HIGH_HZ, window=WINDOW_S):
    """IIP3 in dBm from the EMF behind the 50 ohm port and the output across 50 ohm.

    Each tone's available input power comes from half its EMF. The worse of the
    two third-order products sets the figure: IIP3 = Pin + (Pout - Pim3) / 2.
    """
    def amplitude(values, frequency):
        periods = round(window * frequency)
        if periods < 1 or abs(periods - window * frequency) > 1e-6:
            raise DataError(f"{window:g} s is no whole number of periods at {frequency / 1e9:g} GHz")
        return tone(time, values, frequency, periods).amplitude

    emf_low, emf_high = amplitude(source, low), amplitude(source, high)
    if emf_low == 0 or emf_high == 0:
        raise DataError("an input tone is missing")
    if abs(20 * np.log10(emf_low / emf_high)) > 0.1:
        raise DataError("the two input tones differ in level")
    pin = dbm(emf_low / 2)
    fundamental = min(dbm(amplitude(output, low)), dbm(amplitude(output, high)))
    product = max(dbm(amplitude(output, 2 * low - high)), dbm(amplitude(output, 2 * high - low)))
    return {"iip3_dbm": pin + (fundamental - product) / 2, "gain_db": fundamental - pin, "pin_dbm": pin}


def figures(directory):
    data = read_wrdata(Path(directory) / "twotone.dat", ["v(src1)", "v(p2)"], scale="time")
    return intercept(data.scale, data["v(src1)"], data["v(p2)"])
