import numpy as np
import pytest
from scipy.optimize import brentq

from conftest import drop_last_rows, garble, printed_figures, run_post, truncate_last_line, write_wrdata_file
from lna import loopgain
from lna.spice_data import DataError, read_wrdata

GRID = np.geomspace(1e7, 1e11, 201)


def three_pole(frequency, gain=40.0):
    """Loop gain of tests/cases/loop_three_pole.sp, and Z1/Z2 at its break."""
    s = 2j * np.pi * np.asarray(frequency)
    z_forward = 1 / (1 / 1e3 + s * 0.2e-12)
    z_return = 300.0
    loop = gain / (1 + s * 1e3 * 2e-12) / (1 + s * 1e3 * 0.01e-12) * z_forward / (z_forward + z_return)
    return loop, z_return / z_forward


def resonant(frequency):
    """Loop that peaks through 0 dB and falls back, so it crosses twice."""
    s = 2j * np.pi * np.asarray(frequency)
    omega = 2 * np.pi * 2e9
    loop = 0.5 * omega ** 2 / (s ** 2 + 0.2 * omega * s + omega ** 2) / (1 + s / (2 * np.pi * 40e9))
    return loop, np.full_like(s, 0.5)


def low_gain(frequency):
    s = 2j * np.pi * np.asarray(frequency)
    return 0.6 / (1 + s / (2 * np.pi * 1e9)) / (1 + s / (2 * np.pi * 5e9)), np.full_like(s, 2.0)


def injections(loop, ratio):
    """Vectors of both runs for a loop gain T with Z1/Z2 = ratio at the break."""
    tv = loop * (1 + ratio) + ratio
    ti = loop * (1 + 1 / ratio) + 1 / ratio
    v_fwd = 1 / (1 + tv)
    i_fwd = 1 / (1 + ti)
    return v_fwd, -tv * v_fwd, i_fwd, ti * i_fwd


def write_loop(directory, name, frequency, model):
    v_fwd, v_ret, i_fwd, i_ret = injections(*model(frequency))
    write_wrdata_file(directory / f"loop_{name}_v.dat", "frequency", frequency, [("v_fwd", v_fwd), ("v_ret", v_ret)])
    write_wrdata_file(directory / f"loop_{name}_i.dat", "frequency", frequency, [("i_fwd", i_fwd), ("i_ret", i_ret)])


def analytic_crossings(model, brackets):
    """(frequency, phase margin) where |T| = 1, solved on the formula."""
    found = []
    for low, high in brackets:
        log_f = brentq(lambda x: np.log(abs(model(10 ** x)[0])), np.log10(low), np.log10(high), xtol=1e-12)
        loop = model(10 ** log_f)[0]
        found.append((10 ** log_f, 180 + np.degrees(np.angle(loop))))
    return found


def test_double_injection_recovers_a_three_pole_loop(tmp_path):
    write_loop(tmp_path, "input", GRID, three_pole)
    frequency, loop = loopgain.read_loop(tmp_path, "input")
    assert np.allclose(loop, three_pole(frequency)[0], rtol=1e-6)

    found = loopgain.loop_figures(frequency, loop)
    [(crossing, margin)] = analytic_crossings(three_pole, [(1e8, 1e10)])
    assert margin == pytest.approx(53.7, abs=0.1)
    assert found.phase_margin_deg == pytest.approx(margin, abs=1.0)
    assert found.crossings[0][0] == pytest.approx(crossing, rel=0.02)
    assert found.peak_db == pytest.approx(20 * np.log10(np.max(abs(three_pole(GRID)[0]))), abs=1e-6)
    assert found.peak_db == pytest.approx(20 * np.log10(40 / 1.3), abs=0.1)

    # either injection alone is far off here, so the test sees the difference
    v_fwd, v_ret, i_fwd, i_ret = injections(*three_pole(GRID))
    near = np.argmin(abs(GRID - crossing))
    assert abs(-v_ret[near] / v_fwd[near] - loop[near]) > 0.3 * abs(loop[near])
    assert abs(i_ret[near] / i_fwd[near] - loop[near]) > 0.3 * abs(loop[near])


def test_least_margin_of_two_crossings(tmp_path):
    write_loop(tmp_path, "output", GRID, resonant)
    found = loopgain.loop_figures(*loopgain.read_loop(tmp_path, "output"))
    rising, falling = analytic_crossings(resonant, [(1e8, 2e9), (2e9, 4e10)])
    assert rising[1] > 120 and falling[1] < 40
    assert len(found.crossings) == 2
    assert found.crossings[0][1] == pytest.approx(rising[1], abs=1.0)
    assert found.phase_margin_deg == pytest.approx(falling[1], abs=1.0)
    assert found.peak_db == pytest.approx(20 * np.log10(0.5 / (2 * 0.1 * np.sqrt(1 - 0.01))), abs=0.1)


def test_loop_that_never_reaches_0_db(tmp_path):
    write_loop(tmp_path, "input", GRID, low_gain)
    found = loopgain.loop_figures(*loopgain.read_loop(tmp_path, "input"))
    loop = low_gain(GRID)[0]
    assert found.phase_margin_deg == 180.0
    assert found.crossings == []
    assert found.peak_db == pytest.approx(20 * np.log10(0.6), abs=1e-3)
    assert found.return_min_db == pytest.approx(np.min(20 * np.log10(abs(1 + loop))), abs=1e-6)
    assert found.return_min_db < 0


def test_return_difference_of_a_known_loop():
    # T = -0.5 at every point gives |1 + T| = 0.5
    found = loopgain.loop_figures(GRID, np.full(len(GRID), -0.5 + 0j))
    assert found.return_min_db == pytest.approx(20 * np.log10(0.5))
    assert found.phase_margin_deg == 180.0


def test_gain_still_above_0_db_at_the_end_is_refused():
    with pytest.raises(DataError, match="sweep ends"):
        loopgain.loop_figures(GRID, 30 / (1 + 1j * GRID / 1e10))


def test_ngspice_loops_of_controlled_sources(loop_run):
    for name, gain in (("input", 40.0), ("output", 20.0)):
        frequency, loop = loopgain.read_loop(loop_run, name)
        model = lambda f: three_pole(f, gain)  # noqa: E731
        [(_, margin)] = analytic_crossings(model, [(1e8, 1e10)])
        assert loopgain.loop_figures(frequency, loop).phase_margin_deg == pytest.approx(margin, abs=1.0)
        assert np.allclose(loop, model(frequency)[0], rtol=1e-4)

        # the two sides of the break differ, so Tv and Ti do too
        voltage = read_wrdata(loop_run / f"loop_{name}_v.dat", loopgain.VOLTAGES, complex_values=True)
        current = read_wrdata(loop_run / f"loop_{name}_i.dat", loopgain.CURRENTS, complex_values=True)
        tv = -voltage["v_ret"] / voltage["v_fwd"]
        ti = current["i_ret"] / current["i_fwd"]
        assert np.all(abs(tv - ti) > 0.1 * abs(loop))


@pytest.mark.parametrize("order", [("three_pole", "resonant"), ("resonant", "three_pole")])
def test_post_figures_follow_their_own_loop(tmp_path, order):
    models = {"three_pole": three_pole, "resonant": resonant}
    for name, model in zip(loopgain.LOOPS, order):
        write_loop(tmp_path, name, GRID, models[model])
    result = run_post("stability", tmp_path)
    assert result.returncode == 0, result.stderr
    found = printed_figures(result.stdout)
    assert sorted(found) == sorted(["pm_input_deg", "pm_output_deg", "loop_input_peak_db", "loop_output_peak_db",
                                    "loop_input_return_min_db", "loop_output_return_min_db"])
    for name, model in zip(loopgain.LOOPS, order):
        expected = loopgain.loop_figures(GRID, models[model](GRID)[0])
        assert found[f"pm_{name}_deg"] == pytest.approx(expected.phase_margin_deg, abs=1e-3)
        assert found[f"loop_{name}_peak_db"] == pytest.approx(expected.peak_db, abs=1e-3)
        assert found[f"loop_{name}_return_min_db"] == pytest.approx(expected.return_min_db, abs=1e-3)
    margins = {"three_pole": 53.7, "resonant": analytic_crossings(resonant, [(2e9, 4e10)])[0][1]}
    assert found["pm_input_deg"] == pytest.approx(margins[order[0]], abs=1.0)
    assert found["pm_output_deg"] == pytest.approx(margins[order[1]], abs=1.0)


def test_post_on_the_ngspice_loops(loop_run):
    result = run_post("stability", loop_run)
    assert result.returncode == 0, result.stderr
    found = printed_figures(result.stdout)
    assert found["pm_input_deg"] == pytest.approx(53.7, abs=1.0)
    assert found["pm_output_deg"] == pytest.approx(71.3, abs=1.0)
    assert found["loop_input_peak_db"] > found["loop_output_peak_db"] + 5


@pytest.mark.parametrize("damage", ["truncated", "truncated_both", "short", "garbled", "missing", "swapped"])
def test_post_fails_on_bad_input(tmp_path, damage):
    write_loop(tmp_path, "input", GRID, three_pole)
    write_loop(tmp_path, "output", GRID, low_gain)
    voltage, current = tmp_path / "loop_output_v.dat", tmp_path / "loop_output_i.dat"
    if damage == "truncated":
        drop_last_rows(voltage, 5)
    elif damage == "truncated_both":
        drop_last_rows(voltage, 5)
        drop_last_rows(current, 5)
    elif damage == "short":
        truncate_last_line(current)
    elif damage == "garbled":
        garble(current, 12)
    elif damage == "missing":
        current.unlink()
    else:
        v_fwd, v_ret, _, _ = injections(*low_gain(GRID))
        write_wrdata_file(voltage, "frequency", GRID, [("v_ret", v_ret), ("v_fwd", v_fwd)])
    result = run_post("stability", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "loop_output" in result.stderr


def test_short_sweep_is_refused(tmp_path):
    grid = GRID[GRID <= 5e10]
    write_loop(tmp_path, "input", grid, three_pole)
    with pytest.raises(DataError, match="cover"):
        loopgain.read_loop(tmp_path, "input")
