"""Test-pin readings, the tester's S21 prediction and supply power from the testmode testbench."""

import json
import os
import sys
from pathlib import Path

import numpy as np

from lna import testpin
from lna.spice_data import DataError, read_wrdata

# reading windows, each at the end of its mode
DETECTOR_WINDOW_S = (115e-9, 125e-9)
ISENSE_WINDOW_S = (200e-9, 210e-9)


def window_mean(time, values, window):
    low, high = window
    if time[0] > low or time[-1] < high:
        raise DataError(f"run from {time[0]:.3g} to {time[-1]:.3g} s misses the window {low:.3g} to {high:.3g} s")
    grid = np.linspace(low, high, 201)
    return float(np.mean(np.interp(grid, time, values)))


def true_s21_db(directory):
    data = read_wrdata(Path(directory) / "testmode_ac.dat", ["v(p2)", "v(src1)"], complex_values=True)
    if len(data) != 1 or abs(data.scale[0] - 6e9) > 1:
        raise DataError("testmode_ac.dat must hold the one point at 6 GHz")
    source = data["v(src1)"][0]
    if source == 0:
        raise DataError("testmode_ac.dat: no AC drive at the input port")
    return float(20 * np.log10(abs(data["v(p2)"][0] / (source / 2))))


def readings(directory):
    data = read_wrdata(Path(directory) / "testmode.dat", ["v(test)", "i(vcc)", "i(vdd)"], scale="time")
    time = data.scale
    v_det = window_mean(time, data["v(test)"], DETECTOR_WINDOW_S)
    v_isense = window_mean(time, data["v(test)"], ISENSE_WINDOW_S)
    return time, data, v_det, v_isense


def supply_power_mw(time, data, vcc, vdd, window=DETECTOR_WINDOW_S):
    """Mean power from both supplies over a window; the sources' currents flow into their plus nodes."""
    current_vcc = -window_mean(time, data["i(vcc)"], window)
    current_vdd = -window_mean(time, data["i(vdd)"], window)
    return 1e3 * (vcc * current_vcc + vdd * current_vdd)


def figures(directory, temp_c=None, vcc=None, vdd=None, calibration=None, corner=None):
    temp_c = float(os.environ["SIGNOFF_TEMP"]) if temp_c is None else temp_c
    vcc = float(os.environ["SIGNOFF_VDD"]) if vcc is None else vcc
    vdd = float(os.environ["SIGNOFF_VDD_DIG"]) if vdd is None else vdd
    corner = os.environ.get("SIGNOFF_CORNER", "unknown") if corner is None else corner
    cal = testpin.load_calibration() if calibration is None else calibration

    s21 = true_s21_db(directory)
    time, data, v_det, v_isense = readings(directory)
    result = {
        "s21_6ghz_db": s21,
        "v_det_mv": 1e3 * v_det,
        "v_isense_mv": 1e3 * v_isense,
        "power_mw": supply_power_mw(time, data, vcc, vdd),
    }

    # the calibration script reads this file from a typical run
    point = {"corner": corner, "temp_c": temp_c, "v_det": v_det, "v_isense": v_isense, "s21_db": s21}
    (Path(directory) / "testmode_readings.json").write_text(json.dumps(point, indent=2) + "\n")

    # A reading the law cannot invert leaves the prediction out, so its rows fail for want of
    # a figure while the power and the readings are still reported.
    try:
        predicted = testpin.predict_s21_db(v_det, v_isense, temp_c, cal)
    except ValueError as error:
        print(f"lna.post testmode: no prediction from the readings: {error}", file=sys.stderr)
        return result
    return {"pred_error_db": abs(predicted - s21), "predicted_s21_db": predicted, **result}
