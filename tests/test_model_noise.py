import numpy as np
import pytest

from conftest import CASES, drop_last_rows, garble, truncate_last_line, write_wrdata_file
from lna.model import blocks, cascade
from lna.model.noise_parameters import FitError, NoiseParameters, fit
from lna.model.spice import run_deck
from lna.noise import BOLTZMANN, T0
from lna.spice_data import DataError

FREQUENCY = np.linspace(3.1e9, 10.6e9, blocks.POINTS)

# opposite signs of Bopt, and Fmin, Rn and Gopt unequal between the two
KNOWN = [
    (1.6, 30.0, 1 / 80 - 1j / 150),
    (2.5, 12.0, 1 / 40 + 1j / 90),
]


def impedances(sources=blocks.SOURCES):
    return np.array([blocks.source_impedance(FREQUENCY, *source) for source in sources])


def factors(z, fmin, rn, y_opt):
    y = 1 / z
    return fmin + rn / y.real * np.abs(y - y_opt) ** 2


def write_runs(directory, block, fmin, rn, y_opt):
    """noise_BLOCK_N.dat at every model source, as the block deck writes them."""
    for index, z in enumerate(impedances()):
        inoise = np.sqrt((factors(z, fmin, rn, y_opt) - 1) * 4 * BOLTZMANN * T0 * z.real)
        write_wrdata_file(directory / f"noise_{block}_{index}.dat", "frequency", FREQUENCY,
                          [("inoise_spectrum", inoise), ("onoise_spectrum", 3 * inoise)])


@pytest.mark.parametrize("fmin, rn, y_opt", KNOWN)
def test_fit_recovers_known_parameters(fmin, rn, y_opt):
    z = impedances()
    result = fit(FREQUENCY, z, factors(z, fmin, rn, y_opt))
    assert np.allclose(result.fmin, fmin, rtol=1e-9)
    assert np.allclose(result.rn, rn, rtol=1e-9)
    assert np.allclose(result.y_opt, y_opt, rtol=1e-9, atol=0)
    assert result.residual < 1e-9


def test_fit_follows_parameters_that_move_with_frequency():
    fmin = 1.2 + 0.1 * FREQUENCY / 1e9
    rn = 60 - 3 * FREQUENCY / 1e9
    y_opt = (1 / 50) * (1 + 0.3j * (FREQUENCY / 6e9 - 1))
    z = impedances()
    result = fit(FREQUENCY, z, factors(z, fmin, rn, y_opt))
    assert np.allclose(result.fmin, fmin, rtol=1e-9)
    assert np.allclose(result.rn, rn, rtol=1e-9)
    assert np.allclose(result.y_opt, y_opt, rtol=1e-9, atol=0)
    assert result.factor(50)[0] == pytest.approx(factors(50, fmin, rn, y_opt)[0])


def test_four_sources_are_enough_and_three_fail():
    z = impedances()
    f = factors(z, *KNOWN[0])
    assert np.allclose(fit(FREQUENCY, z[:4], f[:4]).fmin, KNOWN[0][0], rtol=1e-9)
    with pytest.raises(FitError, match="at least 4"):
        fit(FREQUENCY, z[:3], f[:3])


def test_coinciding_sources_fail():
    z = impedances()
    z = np.array([z[0], z[1], z[2], z[1]])
    with pytest.raises(FitError, match="span"):
        fit(FREQUENCY, z, factors(z, *KNOWN[0]))


def test_negative_noise_resistance_fails():
    # noise that falls as the source moves away from the optimum
    z = impedances()
    f = 3.0 - (factors(z, 1.0, 10.0, 1 / 50) - 1)
    assert np.all(f > 1)
    with pytest.raises(FitError, match="Rn"):
        fit(FREQUENCY, z, f)


def test_minimum_below_one_fails():
    z = impedances()
    f = factors(z, 0.9, 40.0, 1 / 15)
    assert np.all(f > 1)
    with pytest.raises(FitError, match="Fmin"):
        fit(FREQUENCY, z, f)


def test_runs_that_do_not_belong_together_fail():
    z = impedances()
    f = factors(z, *KNOWN[1])
    f[2] *= 1.01
    with pytest.raises(FitError, match="depart"):
        fit(FREQUENCY, z, f)


@pytest.mark.parametrize("fmin, rn, y_opt", KNOWN)
def test_parameters_from_run_files(tmp_path, fmin, rn, y_opt):
    write_runs(tmp_path, "input", fmin, rn, y_opt)
    result = blocks.noise_parameters(tmp_path, "input")
    assert np.allclose(result.fmin, fmin, rtol=1e-6)
    assert np.allclose(result.rn, rn, rtol=1e-6)
    assert np.allclose(result.y_opt, y_opt, rtol=1e-6, atol=0)


def test_a_missing_run_fails(tmp_path):
    write_runs(tmp_path, "input", *KNOWN[0])
    (tmp_path / "noise_input_3.dat").unlink()
    with pytest.raises(DataError, match="not found"):
        blocks.noise_parameters(tmp_path, "input")


@pytest.mark.parametrize("spoil", [truncate_last_line, lambda path: drop_last_rows(path, 3),
                                   lambda path: garble(path, 10)])
def test_a_truncated_or_garbled_run_fails(tmp_path, spoil):
    write_runs(tmp_path, "output", *KNOWN[1])
    spoil(tmp_path / "noise_output_1.dat")
    with pytest.raises(DataError):
        blocks.noise_parameters(tmp_path, "output")


def pad_noise_resistance():
    """Rn of the 6 dB pi pad at 290 K from its Z matrix (Bosma's theorem)."""
    shunt, series = 150.476024, 37.351877
    y = np.array([[1 / shunt + 1 / series, -1 / series], [-1 / series, 1 / shunt + 1 / series]])
    z = np.linalg.inv(y)
    a11, a21 = z[0, 0] / z[1, 0], 1 / z[1, 0]
    transform = np.array([[1, -a11], [0, -a21]])
    return (transform @ z @ transform.T)[0, 0]


def test_matched_attenuator_in_ngspice(tmp_path):
    deck = (CASES / "attenuator_noise_sources.sp").read_text()
    deck += "\n".join(["", "* port 1 at every model source", *blocks.port_source("att_1", "att_1_p"),
                       ".control", "set wr_vecnames", "set wr_singlescale",
                       *blocks.noise_runs("attenuator", "att_1", "att_2"), ".endc", ".end", ""])
    run_deck(deck, tmp_path, "attenuator_noise")
    result = blocks.noise_parameters(tmp_path, "attenuator")

    # a matched pad at 290 K: Fmin is its loss and the optimum source is 50 ohm
    assert np.allclose(10 * np.log10(result.fmin), 6.0, atol=0.005)
    assert np.allclose(result.z_opt, 50, atol=0.25)
    assert np.allclose(result.rn, pad_noise_resistance(), rtol=0.005)
    assert pad_noise_resistance() == pytest.approx(46.62, abs=0.01)


@pytest.mark.parametrize("fmin, rn, y_opt", KNOWN)
def test_correlation_matrix_keeps_the_noise_factor(fmin, rn, y_opt):
    points = len(FREQUENCY)
    parameters = NoiseParameters(FREQUENCY, np.full(points, fmin), np.full(points, rn),
                                 np.full(points, y_opt, dtype=complex), 0.0)
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 1, 0] = 3
    network = cascade.two_port(FREQUENCY, s, parameters.correlation())
    for z in (50, 20 + 30j, 120 - 80j):
        assert np.allclose(cascade.noise_factor(network, z), factors(z, fmin, rn, y_opt), rtol=1e-12, atol=0)
    assert np.allclose(cascade.noise_factor(network, 1 / y_opt), fmin, rtol=1e-12, atol=0)
