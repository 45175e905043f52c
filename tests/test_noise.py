import shutil

import numpy as np
import pytest

from conftest import drop_last_rows, garble, printed_figures, run_post, truncate_last_line, write_wrdata_file
from lna import noise
from lna.spice_data import DataError

LOSS = 10 ** (6.0 / 10)
SOURCE_POWER = 4 * 1.380649e-23 * 290 * 50
GRID = np.arange(20, 121) * 1e8


def write_noise(path, frequency, excess):
    """noise.dat for a noise factor of 1 + excess, referred to a 50 ohm source."""
    inoise = np.sqrt(np.asarray(excess) * SOURCE_POWER)
    write_wrdata_file(path, "frequency", frequency,
                      [("inoise_spectrum", inoise), ("onoise_spectrum", 2 * inoise)])


def test_formula_known_answers():
    # a noise density equal to the source's own doubles the noise power
    assert noise.noise_figure_db(np.sqrt(SOURCE_POWER)) == pytest.approx(10 * np.log10(2), abs=1e-9)
    assert noise.noise_figure_db(np.sqrt(SOURCE_POWER), rsource=100) == pytest.approx(10 * np.log10(1.5))


def test_attenuator_noise_figure_is_its_loss_at_290_kelvin(attenuator_run):
    frequency, inoise = noise.read_noise(attenuator_run / "noise.dat")
    assert frequency[0] == pytest.approx(3.1e9) and frequency[-1] == pytest.approx(10.6e9)
    assert np.allclose(noise.noise_figure_db(inoise), 6.0, atol=0.01)
    assert noise.nf_max_db(frequency, inoise) == pytest.approx(6.0, abs=0.01)
    assert noise.nf_at_db(frequency, inoise, 6e9) == pytest.approx(6.0, abs=0.01)


def test_attenuator_noise_figure_at_85_celsius(attenuator_run):
    # A noisy source or load resistor would add about 1 dB here, so this also
    # shows that ngspice honours noisy=0.
    frequency, inoise = noise.read_noise(attenuator_run / "noise_85.dat")
    expected = 10 * np.log10(1 + (LOSS - 1) * (273.15 + 85) / 290)
    assert expected == pytest.approx(6.704, abs=1e-3)
    assert noise.nf_max_db(frequency, inoise) == pytest.approx(expected, abs=0.01)
    assert noise.nf_at_db(frequency, inoise, 6e9) == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("rising", [True, False])
def test_worst_in_band_in_both_orders(tmp_path, rising):
    f = GRID / 1e9
    inside = (f >= 3.1 - 1e-9) & (f <= 10.6 + 1e-9)
    slope = (f - 3.1) if rising else 2 * (10.6 - f)
    write_noise(tmp_path / "noise.dat", GRID, np.where(inside, 1 + 0.2 * slope, 9.0))
    frequency, inoise = noise.read_noise(tmp_path / "noise.dat")
    expected = 10 * np.log10(2 + 0.2 * (7.5 if rising else 15))
    assert noise.nf_max_db(frequency, inoise) == pytest.approx(expected, abs=1e-6)
    assert noise.nf_at_db(frequency, inoise, 6e9) == pytest.approx(
        10 * np.log10(2 + 0.2 * (2.9 if rising else 9.2)), abs=1e-6)


def test_band_edge_off_the_grid_is_interpolated(tmp_path):
    grid = np.geomspace(3e9, 11e9, 40)
    write_noise(tmp_path / "noise.dat", grid, grid / 1e9)
    frequency, inoise = noise.read_noise(tmp_path / "noise.dat")
    assert noise.nf_max_db(frequency, inoise) == pytest.approx(10 * np.log10(11.6), abs=1e-6)


def test_sweep_short_of_the_band_is_refused(tmp_path):
    # dec 10 from 3.1 GHz stops at 9.8 GHz in ngspice's .noise
    grid = 3.1e9 * 10 ** (np.arange(6) / 10)
    write_noise(tmp_path / "noise.dat", grid, np.ones(6))
    with pytest.raises(DataError, match="cover"):
        noise.read_noise(tmp_path / "noise.dat")
    frequency, inoise = noise.read_noise(tmp_path / "noise.dat", span=None)
    with pytest.raises(DataError, match="cover"):
        noise.nf_max_db(frequency, inoise)
    with pytest.raises(DataError, match="outside"):
        noise.nf_at_db(frequency, inoise, 10e9)


def test_squared_noise_is_refused(tmp_path):
    excess = np.ones(len(GRID))
    write_wrdata_file(tmp_path / "noise.dat", "frequency", GRID,
                      [("inoise_spectrum", excess * SOURCE_POWER), ("onoise_spectrum", excess * SOURCE_POWER)])
    with pytest.raises(DataError, match="sqrnoise"):
        noise.read_noise(tmp_path / "noise.dat")


def test_columns_in_the_wrong_order_are_refused(tmp_path):
    write_wrdata_file(tmp_path / "noise.dat", "frequency", GRID,
                      [("onoise_spectrum", np.full(len(GRID), 1e-9)), ("inoise_spectrum", np.full(len(GRID), 2e-9))])
    with pytest.raises(DataError, match="header"):
        noise.read_noise(tmp_path / "noise.dat")


def test_post_prints_the_attenuator_figure(attenuator_run):
    result = run_post("noise", attenuator_run)
    assert result.returncode == 0, result.stderr
    found = printed_figures(result.stdout)
    assert list(found) == ["nf_max_db"]
    assert found["nf_max_db"] == pytest.approx(6.0, abs=0.01)


@pytest.mark.parametrize("damage", ["garbled", "truncated", "short", "missing", "empty"])
def test_post_fails_on_bad_input(attenuator_run, tmp_path, damage):
    target = tmp_path / "noise.dat"
    shutil.copy(attenuator_run / "noise.dat", target)
    if damage == "garbled":
        garble(target, 30)
    elif damage == "truncated":
        drop_last_rows(target, 2)
    elif damage == "short":
        truncate_last_line(target)
    elif damage == "missing":
        target.unlink()
    else:
        target.write_text("")
    result = run_post("noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "noise.dat" in result.stderr
