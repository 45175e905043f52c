import numpy as np
import pytest

from lna.model import equations
from lna.noise import noise_factor
from lna.spice_data import read_wrdata
from tests.conftest import run_ngspice_deck

# the elements of tests/cases/feedback_stage.sp
GM = equations.degenerated_gm(0.12, 5.0)
RF, CF, RL, RS = 350.0, 2e-12, 150.0, 50.0
THERMAL = 4 * equations.BOLTZMANN * equations.T0
EN2 = THERMAL * 25
CORRELATED = 4e-3
IN2 = THERMAL / 1e3 + CORRELATED ** 2 * EN2


@pytest.fixture(scope="module")
def stage(tmp_path_factory):
    directory = tmp_path_factory.mktemp("feedback_stage")
    run_ngspice_deck("feedback_stage.sp", directory)
    forward = read_wrdata(directory / "stage_input.dat", ["v(src)", "v(b)", "v(c)"], complex_values=True)
    reverse = read_wrdata(directory / "stage_output.dat", ["v(c)"], complex_values=True)
    noise = read_wrdata(directory / "stage_noise.dat", ["inoise_spectrum", "onoise_spectrum"])
    omega = 2 * np.pi * forward.scale
    return {
        "feedback": RF + 1 / (1j * omega * CF),
        "device": 1 / 800 + 1j * omega * 0.2e-12,
        "zin": forward["v(b)"] / ((forward["v(src)"] - forward["v(b)"]) / RS),
        "gain": forward["v(c)"] / forward["v(src)"],
        "zout": reverse["v(c)"],
        "nf_db": 10 * np.log10(noise_factor(noise["inoise_spectrum"])),
    }


def close(model, simulated, tolerance=1e-4):
    return np.all(np.abs(np.asarray(model) / np.asarray(simulated) - 1) < tolerance)


def test_impedances_and_gain_match_ngspice(stage):
    feedback, device = stage["feedback"], stage["device"]
    assert close(equations.input_impedance(GM, feedback, RL, device), stage["zin"])
    assert close(equations.output_impedance(GM, feedback, RS, RL, device), stage["zout"])
    assert close(equations.source_gain(GM, feedback, RL, RS, device), stage["gain"])

    # a doubled gm or an inverting gain taken as non-inverting must show
    assert not close(equations.input_impedance(2 * GM, feedback, RL, device), stage["zin"], 0.05)
    assert not close(equations.source_gain(-GM, feedback, RL, RS, device), stage["gain"], 0.05)


def test_noise_figure_matches_ngspice(stage):
    def nf_db(en2=EN2, in2=IN2, correlation=CORRELATED * EN2, gm=GM):
        return 10 * np.log10(equations.noise_factor(gm, stage["feedback"], RL, RS, en2, in2, correlation,
                                                    stage["device"]))

    assert np.all(np.abs(nf_db() - stage["nf_db"]) < 0.005)

    # each term must matter at that tolerance
    for wrong in (nf_db(en2=2 * EN2), nf_db(in2=2 * IN2), nf_db(correlation=-CORRELATED * EN2),
                  nf_db(gm=2 * GM)):
        assert np.all(np.abs(wrong - stage["nf_db"]) > 0.05)


def test_device_voltage_noise_enters_with_the_feedback_ratio():
    # strong transconductor: the source-side and feedback-side copies of en add as voltages
    to_en, to_in, _, _ = equations.noise_emf(1e6, 345.0, 200.0, 50.0)
    assert to_en == pytest.approx(1 + 50 / 345, rel=1e-4)
    assert to_in == pytest.approx(50.0)


def test_feedback_resistor_adds_about_rs_over_rf():
    factor = equations.noise_factor(1e6, 345.0, 1e12, 50.0, 0, 0)
    assert factor - 1 == pytest.approx(50 / 345, rel=1e-3)


def test_hbt_noise_correlation_follows_the_input_admittance():
    en2, in2, correlation = equations.hbt_noise(3e-3, 0.116, 6.0, 4.6, 700, device_admittance=2e-3 + 1e-2j)
    shot = 2 * equations.CHARGE * 3e-3
    assert en2 == pytest.approx(THERMAL * 10.6 + shot / 0.116 ** 2)
    assert in2 == pytest.approx(shot / 700 + shot * abs(2e-3 + 1e-2j) ** 2 / 0.116 ** 2)
    assert correlation == pytest.approx(shot * (2e-3 - 1e-2j) / 0.116 ** 2)
