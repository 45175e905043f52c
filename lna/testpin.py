"""Tester's S21 prediction from the detector and current-sense readings."""

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

from scipy.optimize import brentq
from scipy.special import i0e

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

CAL_PATH = Path(__file__).with_name("testpin_cal.json")


class CalibrationError(ValueError):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS) / CHARGE


def port_amplitude(power_dbm, impedance):
    """Amplitude that a matched port of this impedance delivers at this power."""
    return math.sqrt(2 * impedance * 1e-3 * 10 ** (power_dbm / 10))


def log_i0(x):
    return math.log(i0e(x)) + abs(x)


def detector_shift(amplitude, temp_c):
    """Rise in the mean base-emitter drive of a tone-driven HBT whose emitter is held, VT ln I0(A/VT)."""
    vt = thermal_voltage(temp_c)
    return vt * log_i0(amplitude / vt)


def amplitude_from_shift(shift, temp_c):
    if not shift > 0:
        raise ValueError(f"detector shift {shift} V is not positive, so it names no tone")
    vt = thermal_voltage(temp_c)
    target = shift / vt

    # ln I0(x) lies between x - ln(sqrt(2 pi x)) - 1 and x for large x
    upper = target + 0.5 * math.log(2 * math.pi * (target + 1)) + 2
    return vt * brentq(lambda x: log_i0(x) - target, 0.0, upper, xtol=1e-14, rtol=1e-12)


@dataclass(frozen=True)
class Calibration:
    conversion_gain: float
    degeneration_v: float
    zero_v: float
    isense_v: float
    tap_ratio: float
    array_ratio: float
    source_dbm: float = -30.0
    source_ohm: float = 50.0

    def source_amplitude(self):
        return port_amplitude(self.source_dbm, self.source_ohm)


def load_calibration(path=CAL_PATH):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise CalibrationError(f"cannot read the test-pin calibration {path}: {error}") from None
    try:
        table = json.loads(text)
    except json.JSONDecodeError as error:
        raise CalibrationError(f"{path} is not valid JSON: {error}") from None
    if not isinstance(table, dict):
        raise CalibrationError(f"{path} holds no table of constants")

    names = [field.name for field in fields(Calibration)]
    missing = [name for name in names[:6] if name not in table]
    if missing:
        raise CalibrationError(f"{path} lacks {', '.join(missing)}")
    values = {}
    for name in names:
        if name not in table:
            continue
        value = table[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CalibrationError(f"{path}: {name} = {value!r} is not a finite number")
        values[name] = float(value)
    for name in ("conversion_gain", "degeneration_v", "isense_v", "tap_ratio", "array_ratio", "source_ohm"):
        if values.get(name, 1.0) <= 0:
            raise CalibrationError(f"{path}: {name} must be positive")
    if values["tap_ratio"] > 1:
        raise CalibrationError(f"{path}: a capacitive tap cannot pass more than the whole swing")
    return Calibration(**values)


def _pair_input(fraction, degeneration, cal, temp_c):
    """Input of the converting pair that moves a share `fraction` of the detecting side's current."""
    rho = cal.array_ratio
    return (thermal_voltage(temp_c) * math.log((1 + fraction) / (1 - fraction / rho))
            + (1 + 1 / rho) * degeneration * fraction)


def predict_s21_db(v_det, v_isense, temp_c, cal):
    """S21 at 6 GHz in dB from the mode 01 and mode 10 readings (volts) at the test temperature.

    The current sense reads Q1's current across an rsil resistor, so it carries the product of the
    reference current and the rsil sheet resistance. The detector's pair current, its rsil
    degeneration and its rsil load carry the same product, so we scale the zero level and the pair's
    degeneration voltage by the reading and leave the resistor-ratio gain alone.
    """
    if not v_isense > 0:
        raise ValueError(f"current-sense reading {v_isense} V is not positive")
    scale = v_isense / cal.isense_v
    degeneration = cal.degeneration_v * scale
    full_scale = cal.conversion_gain * (1 + 1 / cal.array_ratio) * degeneration
    fraction = (v_det - cal.zero_v * scale) / full_scale
    if not -1 < fraction < cal.array_ratio:
        raise ValueError(f"detector reading {v_det} V is outside the converting pair's range")

    shift = _pair_input(fraction, degeneration, cal, temp_c)
    amplitude = amplitude_from_shift(shift, temp_c) / cal.tap_ratio
    return 20 * math.log10(amplitude / cal.source_amplitude())


def detector_reading(s21_db, v_isense, temp_c, cal):
    """Mode 01 reading that the law expects for a given S21, the inverse of predict_s21_db."""
    scale = v_isense / cal.isense_v
    degeneration = cal.degeneration_v * scale
    amplitude = cal.tap_ratio * cal.source_amplitude() * 10 ** (s21_db / 20)
    shift = detector_shift(amplitude, temp_c)
    fraction = brentq(lambda u: _pair_input(u, degeneration, cal, temp_c) - shift,
                      0.0, cal.array_ratio * (1 - 1e-12), xtol=1e-15, rtol=1e-13)
    return cal.zero_v * scale + cal.conversion_gain * (1 + 1 / cal.array_ratio) * degeneration * fraction
