import json
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT, garble, printed_figures, run_post, truncate_last_line, write_wrdata_file
from lna import testmode, testpin
from lna.spice_data import DataError
from lna.testmode import DETECTOR_WINDOW_S, ISENSE_WINDOW_S

CAL = testpin.Calibration(conversion_gain=0.8, degeneration_v=0.04, zero_v=0.002, isense_v=0.013,
                          tap_ratio=0.8, array_ratio=4)

VCC = 2.5
VDD = 1.2

# supply currents as the sources report them, detector on and current sense on
CURRENTS_DETECTOR = (-6.2e-3, -0.35e-3)
CURRENTS_ISENSE = (-5.0e-3, -0.35e-3)
POWER_DETECTOR_MW = 1e3 * (VCC * 6.2e-3 + VDD * 0.35e-3)
POWER_ISENSE_MW = 1e3 * (VCC * 5.0e-3 + VDD * 0.35e-3)


def write_ac(directory, s21_db, emf=1.0, phase=0.0, frequencies=(6e9,)):
    """One AC point per frequency, the output set against half the source EMF."""
    count = len(frequencies)
    source = np.full(count, emf * np.exp(1j * phase))
    output = source / 2 * 10 ** (s21_db / 20) * np.exp(1j * 2.1)
    write_wrdata_file(directory / "testmode_ac.dat", "frequency", frequencies,
                      [("v(p2)", output), ("v(src1)", source)])


def write_run(directory, v_det, v_isense, stop=210e-9):
    """v(test) at one level in each reading window and zero between them, supply currents alongside."""
    time = np.linspace(0.0, stop, round(stop / 0.1e-9) + 1)
    detector = (time >= DETECTOR_WINDOW_S[0] - 20e-9) & (time <= DETECTOR_WINDOW_S[1] + 2e-9)
    isense = time >= ISENSE_WINDOW_S[0] - 20e-9
    test = np.where(detector, v_det, np.where(isense, v_isense, 0.0))
    current_vcc = np.where(isense, CURRENTS_ISENSE[0], CURRENTS_DETECTOR[0])
    current_vdd = np.where(isense, CURRENTS_ISENSE[1], CURRENTS_DETECTOR[1])
    write_wrdata_file(directory / "testmode.dat", "time", time,
                      [("v(test)", test), ("i(vcc)", current_vcc), ("i(vdd)", current_vdd)])


def write_bench(directory, s21_db, v_isense, cal, temp_c=27.0, offset_db=0.0):
    """Both files of a testmode run whose detector reads a tone offset_db above the true S21."""
    v_det = testpin.detector_reading(s21_db + offset_db, v_isense, temp_c, cal)
    write_ac(directory, s21_db)
    write_run(directory, v_det, v_isense)
    return v_det


@pytest.fixture
def signoff_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", str(VCC))
    monkeypatch.setenv("SIGNOFF_VDD_DIG", str(VDD))


# true S21

@pytest.mark.parametrize("emf, phase", [(1.0, 0.0), (0.02, 1.3)])
def test_true_s21_against_half_the_emf(tmp_path, emf, phase):
    write_ac(tmp_path, 14.2, emf, phase)
    # the available voltage is half the EMF, so a factor of 2 would show as 6 dB
    assert testmode.true_s21_db(tmp_path) == pytest.approx(14.2, abs=1e-6)


@pytest.mark.parametrize("frequencies", [(5e9,), (6e9, 7e9)])
def test_true_s21_needs_the_one_point_at_6_ghz(tmp_path, frequencies):
    write_ac(tmp_path, 14.2, frequencies=frequencies)
    with pytest.raises(DataError, match="one point at 6 GHz"):
        testmode.true_s21_db(tmp_path)


def test_true_s21_without_drive_fails(tmp_path):
    write_wrdata_file(tmp_path / "testmode_ac.dat", "frequency", [6e9],
                      [("v(p2)", np.array([0.1 + 0.2j])), ("v(src1)", np.array([0j]))])
    with pytest.raises(DataError, match="no AC drive"):
        testmode.true_s21_db(tmp_path)


# readings

def test_each_reading_comes_from_its_own_window(tmp_path):
    write_run(tmp_path, 0.0091, 0.0137)
    _, _, v_det, v_isense = testmode.readings(tmp_path)
    assert v_det == pytest.approx(0.0091, rel=1e-7)
    assert v_isense == pytest.approx(0.0137, rel=1e-7)


@pytest.mark.parametrize("stop", [120e-9, 190e-9])
def test_run_stopping_before_a_window_fails(tmp_path, stop):
    write_run(tmp_path, 0.0091, 0.0137, stop=stop)
    with pytest.raises(DataError, match="misses the window"):
        testmode.readings(tmp_path)


@pytest.mark.parametrize("damage, message", [(truncate_last_line, "truncated"),
                                             (lambda path: garble(path, 1200), "not a number")])
def test_damaged_run_file_fails(tmp_path, damage, message):
    write_run(tmp_path, 0.0091, 0.0137)
    damage(tmp_path / "testmode.dat")
    with pytest.raises(DataError, match=message):
        testmode.readings(tmp_path)


def test_windows_end_inside_the_bench_run():
    deck = (ROOT / "benches" / "testmode.sp").read_text()
    stop = float(re.search(r"^tran\s+\S+\s+([\d.]+)n", deck, re.MULTILINE)[1]) * 1e-9
    assert DETECTOR_WINDOW_S[1] < ISENSE_WINDOW_S[0]
    assert ISENSE_WINDOW_S[1] <= stop * (1 + 1e-9)


# supply power

def test_supply_power_from_currents_into_the_plus_node(tmp_path):
    write_run(tmp_path, 0.0091, 0.0137)
    time, data, _, _ = testmode.readings(tmp_path)
    assert testmode.supply_power_mw(time, data, VCC, VDD) == pytest.approx(POWER_DETECTOR_MW, rel=1e-6)
    assert testmode.supply_power_mw(time, data, VCC, VDD, window=ISENSE_WINDOW_S) == pytest.approx(
        POWER_ISENSE_MW, rel=1e-6)


# figures

def test_prediction_matches_the_true_s21(tmp_path, monkeypatch):
    # explicit arguments must stand without the signoff environment
    for name in ("SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_VDD_DIG"):
        monkeypatch.delenv(name, raising=False)
    v_det = write_bench(tmp_path, 14.0, 0.0137, CAL, temp_c=85.0)

    figures = testmode.figures(tmp_path, temp_c=85.0, vcc=VCC, vdd=VDD, calibration=CAL)
    assert figures["pred_error_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["s21_6ghz_db"] == pytest.approx(14.0, abs=1e-6)
    assert figures["predicted_s21_db"] == pytest.approx(14.0, abs=1e-3)
    assert figures["v_det_mv"] == pytest.approx(1e3 * v_det, rel=1e-6)
    assert figures["v_isense_mv"] == pytest.approx(13.7, rel=1e-6)
    assert figures["power_mw"] == pytest.approx(POWER_DETECTOR_MW, rel=1e-6)


@pytest.mark.parametrize("offset_db", [1.0, -1.0])
def test_reading_off_by_1_db_shows_as_1_db_error(tmp_path, offset_db):
    write_bench(tmp_path, 14.0, 0.0137, CAL, offset_db=offset_db)
    figures = testmode.figures(tmp_path, temp_c=27.0, vcc=VCC, vdd=VDD, calibration=CAL)
    assert figures["predicted_s21_db"] == pytest.approx(14.0 + offset_db, abs=1e-3)
    assert figures["pred_error_db"] == pytest.approx(1.0, abs=1e-3)


def test_figures_write_the_readings_for_calibration(tmp_path):
    v_det = write_bench(tmp_path, 14.0, 0.0137, CAL)
    testmode.figures(tmp_path, temp_c=27.0, vcc=VCC, vdd=VDD, calibration=CAL, corner="tt")

    point = json.loads((tmp_path / "testmode_readings.json").read_text())
    assert point["corner"] == "tt"
    assert point["temp_c"] == 27.0
    assert point["v_det"] == pytest.approx(v_det, rel=1e-7)
    assert point["v_isense"] == pytest.approx(0.0137, rel=1e-7)
    assert point["s21_db"] == pytest.approx(14.0, abs=1e-6)

    # the calibration script must take the file as it stands
    log = tmp_path / "detector.log"
    log.write_text("det_tap_ratio = 0.8\ndet_w_mv = 40.0\ndet_zero_mv = 2.0\n"
                   "det_in_45_mv = 45.0\ndet_reading_45_mv = 6.0\n")
    output = tmp_path / "cal.json"
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "calibrate_testpin.py"), "--detector",
                             str(log), "--testmode", str(tmp_path / "testmode_readings.json"),
                             "--output", str(output)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    cal = testpin.load_calibration(output)
    assert testpin.predict_s21_db(point["v_det"], point["v_isense"], 27.0, cal) == pytest.approx(14.0, abs=1e-6)


# post

def test_post_prints_the_testmode_figures(tmp_path, signoff_environment):
    write_bench(tmp_path, 13.5, 0.036, testpin.load_calibration())
    result = run_post("testmode", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["pred_error_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["s21_6ghz_db"] == pytest.approx(13.5, abs=1e-3)
    assert figures["v_isense_mv"] == pytest.approx(36.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(POWER_DETECTOR_MW, abs=1e-3)


@pytest.mark.parametrize("missing", ["testmode.dat", "testmode_ac.dat"])
def test_post_without_a_file_fails(tmp_path, signoff_environment, missing):
    write_bench(tmp_path, 13.5, 0.036, testpin.load_calibration())
    (tmp_path / missing).unlink()
    result = run_post("testmode", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "file not found" in result.stderr


# no tone

@pytest.mark.parametrize("v_det", [0.002, 0.0015])
def test_reading_at_or_below_zero_level_gives_no_prediction(tmp_path, capsys, v_det):
    # with the current sense at its calibrated value the zero level is exactly zero_v
    write_ac(tmp_path, 14.0)
    write_run(tmp_path, v_det, CAL.isense_v)
    figures = testmode.figures(tmp_path, temp_c=27.0, vcc=VCC, vdd=VDD, calibration=CAL)
    assert "pred_error_db" not in figures and "predicted_s21_db" not in figures
    assert "names no tone" in capsys.readouterr().err
    assert figures["power_mw"] == pytest.approx(POWER_DETECTOR_MW, abs=1e-6)


def test_post_leaves_out_the_prediction_without_a_tone(tmp_path, signoff_environment):
    cal = testpin.load_calibration()
    write_ac(tmp_path, 14.0)
    write_run(tmp_path, 0.5 * cal.zero_v, cal.isense_v)
    result = run_post("testmode", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert "pred_error_db" not in figures
    assert figures["power_mw"] == pytest.approx(POWER_DETECTOR_MW, abs=1e-3)
    assert "names no tone" in result.stderr

