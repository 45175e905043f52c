#!/usr/bin/env python3
"""Fix the test-pin law's constants from typical-corner runs and write lna/testpin_cal.json.

The detector's own constants (tap ratio, degeneration voltage, zero level) come from the
detector bench's log at tt, where the detector hangs on the IP's own bias network and core. The
conversion gain is then solved so that the law returns the true S21 of one whole-IP testmode run
at tt, given as JSON:

    {"corner": "tt", "temp_c": 27, "v_det": 0.0101, "v_isense": 0.0352, "s21_db": 14.8}

which the testmode post writes as testmode_readings.json in each run folder. Readings are in
volts.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from lna import testpin  # noqa: E402

# QREF over QDET unit count in xschem/lna_detector.sch
ARRAY_RATIO = 4

TYPICAL_TEMP_C = 27.0

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def read_figures(path, names):
    figures = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    missing = [name for name in names if name not in figures]
    if missing:
        raise SystemExit(f"{path} lacks {', '.join(missing)}")
    bad = [name for name in names if not math.isfinite(figures[name])]
    if bad:
        raise SystemExit(f"{path}: {', '.join(bad)} not finite")
    return figures


def read_testmode(path):
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SystemExit(f"cannot read the testmode readings {path}: {error}")
    for key in ("v_det", "v_isense", "s21_db"):
        value = table.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SystemExit(f"{path}: {key} is missing or not a number")
    if table.get("corner") != "tt":
        raise SystemExit(f"{path} comes from {table.get('corner', 'no named corner')}, "
                         f"and the law is calibrated at tt only")
    if table.get("temp_c", TYPICAL_TEMP_C) != TYPICAL_TEMP_C:
        raise SystemExit(f"{path} was not taken at {TYPICAL_TEMP_C:g} C")
    return table


def solve_gain(v_det, v_isense, s21_db, constants):
    """Conversion gain that maps the true S21 onto the reading, since the reading is linear in it."""
    unit = testpin.Calibration(conversion_gain=1.0, **constants)
    scale = v_isense / unit.isense_v
    per_gain = testpin.detector_reading(s21_db, v_isense, TYPICAL_TEMP_C, unit) - unit.zero_v * scale
    gain = (v_det - unit.zero_v * scale) / per_gain
    if not gain > 0:
        raise SystemExit(f"the reading {v_det} V lies at or below the detector's zero level")
    return gain


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--detector", required=True, help="run.log of the detector bench at tt")
    parser.add_argument("--testmode", required=True, help="JSON readings of one whole-IP testmode run at tt")
    parser.add_argument("--output", default=str(testpin.CAL_PATH))
    args = parser.parse_args(argv)

    figures = read_figures(args.detector, ["det_tap_ratio", "det_w_mv", "det_zero_mv"])
    readings = read_testmode(args.testmode)
    v_det, v_isense, s21_db = readings["v_det"], readings["v_isense"], readings["s21_db"]
    origin = f"whole-IP testmode run {args.testmode}"

    constants = dict(
        degeneration_v=figures["det_w_mv"] * 1e-3,
        zero_v=figures["det_zero_mv"] * 1e-3,
        isense_v=v_isense,
        tap_ratio=figures["det_tap_ratio"],
        array_ratio=ARRAY_RATIO,
    )
    gain = solve_gain(v_det, v_isense, s21_db, constants)

    table = {
        "generated": "by scripts/calibrate_testpin.py, do not edit",
        "origin": origin,
        "detector_log": str(args.detector),
        "calibration_point": {"v_det": v_det, "v_isense": v_isense, "s21_db": s21_db, "temp_c": TYPICAL_TEMP_C},
        "conversion_gain": gain,
        **constants,
        "source_dbm": -30.0,
        "source_ohm": 50.0,
    }
    Path(args.output).write_text(json.dumps(table, indent=2) + "\n")

    check = testpin.predict_s21_db(v_det, v_isense, TYPICAL_TEMP_C, testpin.load_calibration(args.output))
    print(f"conversion_gain = {gain:.6g}")
    print(f"calibration_error_db = {check - s21_db:.3g}")


if __name__ == "__main__":
    main()
