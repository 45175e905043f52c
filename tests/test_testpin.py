import json
import math
import subprocess
import sys

import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import ROOT
from lna import testpin
from lna.testpin import CalibrationError, Calibration

CAL = Calibration(conversion_gain=0.82, degeneration_v=0.0407, zero_v=0.00189, isense_v=0.035,
                  tap_ratio=0.823, array_ratio=4)


def mean_exponential_shift(amplitude, temp_c, points=20001):
    """VT ln of the period mean of exp(A cos(wt)/VT), by direct quadrature."""
    vt = testpin.thermal_voltage(temp_c)
    phase = np.linspace(0.0, 2 * np.pi, points)
    return vt * math.log(np.trapezoid(np.exp(amplitude * np.cos(phase) / vt), phase) / (2 * np.pi))


def reading_from_circuit(amplitude_out, v_isense, temp_c, cal):
    """Detector output worked out here from the pair's equations, apart from the law's own code."""
    vt = testpin.thermal_voltage(temp_c)
    scale = v_isense / cal.isense_v
    degeneration = cal.degeneration_v * scale
    shift = mean_exponential_shift(cal.tap_ratio * amplitude_out, temp_c)
    rho = cal.array_ratio

    def balance(fraction):
        return vt * math.log((1 + fraction) / (1 - fraction / rho)) + (1 + 1 / rho) * degeneration * fraction - shift

    fraction = brentq(balance, 0.0, rho * 0.999999, xtol=1e-15)
    return cal.zero_v * scale + cal.conversion_gain * (1 + 1 / rho) * degeneration * fraction


def test_thermal_voltage_at_room_temperature():
    assert testpin.thermal_voltage(27.0) == pytest.approx(0.025865, rel=1e-4)


def test_source_amplitude_at_minus_30_dbm():
    assert testpin.port_amplitude(-30.0, 50.0) == pytest.approx(0.010, rel=1e-12)
    assert CAL.source_amplitude() == pytest.approx(0.010, rel=1e-12)


@pytest.mark.parametrize("amplitude", [0.002, 0.020, 0.045, 0.070, 0.200])
@pytest.mark.parametrize("temp_c", [-20.0, 27.0, 85.0])
def test_ln_i0_law_against_direct_mean(amplitude, temp_c):
    assert testpin.detector_shift(amplitude, temp_c) == pytest.approx(
        mean_exponential_shift(amplitude, temp_c), rel=1e-9, abs=1e-15)


def test_small_tone_follows_the_square_law():
    vt = testpin.thermal_voltage(27.0)
    assert testpin.detector_shift(1e-4, 27.0) == pytest.approx(1e-8 / (4 * vt), rel=1e-6)


def test_square_law_reads_high_at_the_test_level():
    # at A/VT near 2.3 the square law overstates the shift by about a quarter
    amplitude = 2.3 * testpin.thermal_voltage(27.0)
    square = amplitude ** 2 / (4 * testpin.thermal_voltage(27.0))
    assert 1.2 < square / testpin.detector_shift(amplitude, 27.0) < 1.35


@pytest.mark.parametrize("amplitude", [1e-4, 0.01, 0.045, 0.07, 0.5])
def test_inversion_round_trip(amplitude):
    shift = testpin.detector_shift(amplitude, 85.0)
    assert testpin.amplitude_from_shift(shift, 85.0) == pytest.approx(amplitude, rel=1e-9)


def test_inversion_refuses_no_shift():
    with pytest.raises(ValueError, match="not positive"):
        testpin.amplitude_from_shift(0.0, 27.0)
    with pytest.raises(ValueError, match="not positive"):
        testpin.amplitude_from_shift(-1e-3, 27.0)


@pytest.mark.parametrize("s21_db", [8.0, 13.0, 15.0, 18.0])
@pytest.mark.parametrize("temp_c, v_isense", [(27.0, 0.035), (-20.0, 0.031), (85.0, 0.047)])
def test_law_round_trip(s21_db, temp_c, v_isense):
    reading = testpin.detector_reading(s21_db, v_isense, temp_c, CAL)
    assert testpin.predict_s21_db(reading, v_isense, temp_c, CAL) == pytest.approx(s21_db, abs=1e-9)


@pytest.mark.parametrize("temp_c, v_isense", [(27.0, 0.035), (85.0, 0.047)])
def test_law_against_pair_equations(temp_c, v_isense):
    amplitude = 0.056
    reading = reading_from_circuit(amplitude, v_isense, temp_c, CAL)
    expected = 20 * math.log10(amplitude / 0.010)
    assert testpin.predict_s21_db(reading, v_isense, temp_c, CAL) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("amplitude", [0.020, 0.035])
def test_doubled_amplitude_moves_prediction_by_6_db(amplitude):
    low = reading_from_circuit(amplitude, 0.035, 27.0, CAL)
    high = reading_from_circuit(2 * amplitude, 0.035, 27.0, CAL)
    step = testpin.predict_s21_db(high, 0.035, 27.0, CAL) - testpin.predict_s21_db(low, 0.035, 27.0, CAL)
    assert step == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_current_sense_scales_zero_and_degeneration_only():
    # the same tone read with the rsil sheet 20 % high must give the same S21
    high_sheet = reading_from_circuit(0.056, 0.042, 27.0, CAL)
    nominal = reading_from_circuit(0.056, 0.035, 27.0, CAL)
    assert high_sheet > nominal
    assert testpin.predict_s21_db(high_sheet, 0.042, 27.0, CAL) == pytest.approx(
        testpin.predict_s21_db(nominal, 0.035, 27.0, CAL), abs=1e-6)


def test_prediction_depends_on_temperature():
    reading = testpin.detector_reading(15.0, 0.035, 27.0, CAL)
    assert testpin.predict_s21_db(reading, 0.035, 85.0, CAL) != pytest.approx(15.0, abs=0.1)


def test_reading_at_zero_level_fails():
    with pytest.raises(ValueError, match="not positive"):
        testpin.predict_s21_db(CAL.zero_v, CAL.isense_v, 27.0, CAL)
    with pytest.raises(ValueError, match="range"):
        testpin.predict_s21_db(-1.0, CAL.isense_v, 27.0, CAL)
    with pytest.raises(ValueError, match="current-sense"):
        testpin.predict_s21_db(0.01, 0.0, 27.0, CAL)


def calibration_table():
    return {"conversion_gain": 0.82, "degeneration_v": 0.0407, "zero_v": 0.00189, "isense_v": 0.035,
            "tap_ratio": 0.823, "array_ratio": 4}


def test_calibration_file_loads(tmp_path):
    path = tmp_path / "cal.json"
    path.write_text(json.dumps(calibration_table()))
    assert testpin.load_calibration(path) == CAL


def test_missing_calibration_file_fails(tmp_path):
    with pytest.raises(CalibrationError, match="cannot read"):
        testpin.load_calibration(tmp_path / "absent.json")


def test_garbled_calibration_file_fails(tmp_path):
    path = tmp_path / "cal.json"
    path.write_text(json.dumps(calibration_table())[:-20])
    with pytest.raises(CalibrationError, match="not valid JSON"):
        testpin.load_calibration(path)


@pytest.mark.parametrize("key, value, message", [
    ("tap_ratio", None, "lacks tap_ratio"),
    ("conversion_gain", "0.82", "not a finite number"),
    ("degeneration_v", float("nan"), "not a finite number"),
    ("isense_v", -0.035, "must be positive"),
    ("tap_ratio", 1.3, "whole swing"),
])
def test_bad_calibration_value_fails(tmp_path, key, value, message):
    table = calibration_table()
    if value is None:
        del table[key]
    else:
        table[key] = value
    path = tmp_path / "cal.json"
    path.write_text(json.dumps(table))
    with pytest.raises(CalibrationError, match=message):
        testpin.load_calibration(path)


def test_committed_calibration_is_generated():
    table = json.loads(testpin.CAL_PATH.read_text())
    assert table["generated"].startswith("by scripts/calibrate_testpin.py")
    cal = testpin.load_calibration()
    point = table["calibration_point"]
    assert testpin.predict_s21_db(point["v_det"], point["v_isense"], point["temp_c"], cal) == pytest.approx(
        point["s21_db"], abs=1e-6)


def detector_log(path, **changes):
    figures = {"det_tap_ratio": 0.823, "det_w_mv": 40.7, "det_zero_mv": 1.89, "det_in_45_mv": 45.0,
               "det_reading_45_mv": 6.1}
    figures.update(changes)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None))
    return path


def run_calibration(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "calibrate_testpin.py"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_calibration_from_whole_ip_reading(tmp_path):
    readings = tmp_path / "testmode.json"
    readings.write_text(json.dumps({"corner": "tt", "temp_c": 27, "v_det": 0.0102, "v_isense": 0.0352,
                                    "s21_db": 14.8}))
    output = tmp_path / "cal.json"
    result = run_calibration("--detector", detector_log(tmp_path / "run.log"), "--testmode", readings,
                             "--output", output)
    assert result.returncode == 0, result.stderr
    cal = testpin.load_calibration(output)
    assert cal.isense_v == 0.0352
    assert testpin.predict_s21_db(0.0102, 0.0352, 27.0, cal) == pytest.approx(14.8, abs=1e-9)


def test_calibration_refuses_another_corner(tmp_path):
    readings = tmp_path / "testmode.json"
    readings.write_text(json.dumps({"corner": "slow_hot", "temp_c": 85, "v_det": 0.008, "v_isense": 0.047,
                                    "s21_db": 13.2}))
    result = run_calibration("--detector", detector_log(tmp_path / "run.log"), "--testmode", readings,
                             "--output", tmp_path / "cal.json")
    assert result.returncode != 0
    assert "tt" in result.stderr


def test_calibration_refuses_readings_that_name_no_corner(tmp_path):
    readings = tmp_path / "testmode.json"
    readings.write_text(json.dumps({"temp_c": 27, "v_det": 0.0102, "v_isense": 0.0352, "s21_db": 14.8}))
    result = run_calibration("--detector", detector_log(tmp_path / "run.log"), "--testmode", readings,
                             "--output", tmp_path / "cal.json")
    assert result.returncode != 0
    assert "no named corner" in result.stderr
    assert not (tmp_path / "cal.json").exists()


def test_calibration_refuses_incomplete_detector_log(tmp_path):
    readings = tmp_path / "testmode.json"
    readings.write_text(json.dumps({"corner": "tt", "temp_c": 27, "v_det": 0.0102, "v_isense": 0.0352,
                                    "s21_db": 14.8}))
    result = run_calibration("--detector", detector_log(tmp_path / "run.log", det_w_mv=None), "--testmode",
                             readings, "--output", tmp_path / "cal.json")
    assert result.returncode != 0
    assert "det_w_mv" in result.stderr
    assert not (tmp_path / "cal.json").exists()
