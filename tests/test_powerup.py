import numpy as np
import pytest

from conftest import CELLS, DECK as PROBES, run_post, truncate_last_line, write_wrdata_file
from lna import powerup
from lna.spice_data import DataError

RUN = """\
* power-up deck
xdut p q 0 mid
"""

GATES = ("sel_det", "sel_isense", "en_det", "sel_det_n", "sel_isense_n", "en_det_n")
TIME = np.linspace(0, 3e-6, 301)


def pulse(peak, at):
    """Zero except a triangle of height peak around time at."""
    return peak * np.clip(1 - np.abs(TIME - at) / 0.2e-6, 0, None)


def write_case(directory, case, collector=None, emitter=None, test=None, gates=None, drop=None):
    supply = np.full_like(TIME, 2.75)
    columns = {
        "v(xdut.n1)": collector if collector is not None else np.full_like(TIME, 1.0),
        "v(q)": emitter if emitter is not None else np.full_like(TIME, 0.2),
        "v(test)": test if test is not None else np.zeros_like(TIME),
        "v(vcc)": supply,
    }
    for gate in GATES:
        level = np.zeros_like(TIME) if not gate.endswith("_n") else supply.copy()
        columns[f"v(xdut.xip.{gate})"] = (gates or {}).get(gate, level)
    if drop:
        del columns[drop]
    write_wrdata_file(directory / f"powerup_{case}.dat", "time", TIME, list(columns.items()))


def write_run(directory, **special):
    (directory / "run.sp").write_text(RUN)
    (directory / "cells.spice").write_text(CELLS)
    (directory / "probes.sp").write_text(PROBES)
    for case in powerup.CASES:
        write_case(directory, case, **special.get(case, {}))


def figures(directory):
    return powerup.figures(directory, directory / "probes.sp")


def test_vce_is_collector_less_emitter(tmp_path):
    write_run(tmp_path)
    result = figures(tmp_path)
    assert result["vce_max_v"] == pytest.approx(0.8)
    assert all(result[f"vce_{case}_v"] == pytest.approx(0.8) for case in powerup.CASES)


@pytest.mark.parametrize("first, second", [("iref_step", "vcc_first"), ("vcc_first", "iref_step")])
def test_largest_vce_is_found_in_either_case(tmp_path, first, second):
    write_run(tmp_path, **{
        first: {"collector": 1.0 + pulse(0.9, 1e-6)},
        second: {"emitter": 0.2 + pulse(1.3, 2e-6)},
    })
    result = figures(tmp_path)
    assert result[f"vce_{first}_v"] == pytest.approx(1.7, abs=1e-6)
    assert result[f"vce_{second}_v"] == pytest.approx(1.5, abs=1e-6)
    assert result["vce_max_v"] == pytest.approx(1.7, abs=1e-6)


@pytest.mark.parametrize("pmos_gate, nmos_drive, expected", [(2.0, 0.3, 0.75), (2.6, 0.9, 0.9)])
def test_switch_drive_counts_pmos_gates_from_vcc(tmp_path, pmos_gate, nmos_drive, expected):
    supply = np.full_like(TIME, 2.75)
    gates = {"sel_det_n": supply - pulse(2.75 - pmos_gate, 1e-6), "en_det": pulse(nmos_drive, 2e-6)}
    write_run(tmp_path, vcc_ramp={"gates": gates})
    assert figures(tmp_path)["switch_drive_max_v"] == pytest.approx(expected, abs=1e-6)


def test_test_pin_takes_the_largest_magnitude(tmp_path):
    write_run(tmp_path, vdd_first={"test": -pulse(0.02, 1e-6)}, vcc_first={"test": pulse(0.005, 1e-6)})
    assert figures(tmp_path)["test_max_v"] == pytest.approx(0.02, abs=1e-9)


def test_missing_case_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "powerup_vdd_first.dat").unlink()
    with pytest.raises(DataError, match="powerup_vdd_first.dat: file not found"):
        figures(tmp_path)


def test_missing_node_fails(tmp_path):
    write_run(tmp_path, vcc_ramp={"drop": "v(q)"})
    with pytest.raises(DataError, match=r"v\(q\) was not saved"):
        figures(tmp_path)


def test_truncated_case_fails(tmp_path):
    write_run(tmp_path)
    truncate_last_line(tmp_path / "powerup_iref_step.dat")
    with pytest.raises(DataError, match="truncated"):
        figures(tmp_path)


def test_unprobed_device_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "probes.sp").write_text(PROBES.replace("let vce_mid = v(q)\n", ""))
    with pytest.raises(DataError, match="without a VCE probe"):
        figures(tmp_path)


def test_post_prints_nothing_without_data(tmp_path):
    (tmp_path / "run.sp").write_text(RUN)
    result = run_post("powerup", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def write_iref_off(directory, collector, emitter, drop=None):
    columns = {"v(xdut.n1)": collector, "v(q)": emitter}
    if drop:
        del columns[drop]
    (directory / "run.sp").write_text(RUN)
    (directory / "cells.spice").write_text(CELLS)
    (directory / "probes.sp").write_text(PROBES)
    write_wrdata_file(directory / powerup.IREF_OFF_FILE, "time", TIME, list(columns.items()))


def iref_off(directory):
    return powerup.iref_off_figures(directory, directory / "probes.sp")


def test_iref_off_time_above_limit_of_a_known_pulse(tmp_path):
    # a triangle of 2.0 V and 0.2 us half-width stands above 1.5 V for 0.05 us on each side
    write_iref_off(tmp_path, 0.2 + pulse(2.0, 1e-6), np.full_like(TIME, 0.2))
    result = iref_off(tmp_path)
    assert result["vce_max_v"] == pytest.approx(2.0, abs=1e-6)
    assert result["vce_over_limit_us"] == pytest.approx(0.1, abs=1e-6)


@pytest.mark.parametrize("leaf_peak, mid_peak", [(1.9, 1.6), (1.6, 1.9)])
def test_iref_off_takes_the_larger_device_in_either_order(tmp_path, leaf_peak, mid_peak):
    emitter = pulse(mid_peak, 2e-6)
    write_iref_off(tmp_path, emitter + pulse(leaf_peak, 1e-6), emitter)
    assert iref_off(tmp_path)["vce_max_v"] == pytest.approx(max(leaf_peak, mid_peak), abs=1e-6)


def test_iref_off_within_limit_has_no_time_above(tmp_path):
    write_iref_off(tmp_path, 0.2 + pulse(1.2, 1e-6), np.full_like(TIME, 0.2))
    assert iref_off(tmp_path)["vce_over_limit_us"] == 0.0


def test_iref_off_missing_file_fails(tmp_path):
    write_iref_off(tmp_path, np.ones_like(TIME), np.zeros_like(TIME))
    (tmp_path / powerup.IREF_OFF_FILE).unlink()
    with pytest.raises(DataError, match="file not found"):
        iref_off(tmp_path)


def test_iref_off_missing_node_fails(tmp_path):
    write_iref_off(tmp_path, np.ones_like(TIME), np.zeros_like(TIME), drop="v(q)")
    with pytest.raises(DataError, match=r"v\(q\) was not saved"):
        iref_off(tmp_path)


def test_iref_off_truncated_file_fails(tmp_path):
    write_iref_off(tmp_path, np.ones_like(TIME), np.zeros_like(TIME))
    truncate_last_line(tmp_path / powerup.IREF_OFF_FILE)
    with pytest.raises(DataError, match="truncated"):
        iref_off(tmp_path)
