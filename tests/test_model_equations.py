import os
import re
from pathlib import Path

import numpy as np
import pytest

from lna.model import equations, input_equations
from lna.model.spice import run_deck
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


# lna_input_stage at tt on the schematic ---------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
PASSIVES = input_equations.PASSIVES
DEVICES = {"Q1A": "xq1a", "Q1B": "xq1b", "Q1C": "xq1c"}
PARAMETERS = input_equations.OPERATING_POINT + input_equations.MODEL
LOAD_OHM, LOAD_F = 159.5, 11.6e-15
PAD_F = 50e-15

STAGE_DECK = """\
* lna_input_stage at tt, 6 GHz: Zin, gain and noise into a noiseless copy of the output stage's input
.lib {kit}/models/cornerMOSlv.lib mos_tt
.lib {kit}/models/cornerMOShv.lib mos_tt
.lib {kit}/models/cornerRES.lib res_typ
.lib {kit}/models/cornerCAP.lib cap_typ
.lib {kit}/models/cornerHBT.lib hbt_typ
.temp 27
.param vdd=2.5 vdd_dig=1.2
.include {root}/build/xschem/lna_input_stage.spice
.include {root}/build/xschem/lna_bias.spice
.include {root}/benches/supplies.inc

xbias iref vcc idet 0 vcca vb1 vcas1 vb2 vcas2 lna_bias
ridet idet 0 1meg noisy=0

vport src 0 dc 0 ac 1
rport src p1 50 noisy=0
cpad p1 0 {pad}
vsense p1 rfin dc 0
xin rfin fb1 fb1 vb1 vcas1 mid isense vcca 0 lna_input_stage
risense isense 0 1g noisy=0

* the output stage's input at 6 GHz and tt (158.7 - 11.1j ohm, tone_model's probe at MID)
cblock mid load 1n
rload load 0 {load_ohm} noisy=0
cload load 0 {load_f}

{passives}

.control
set wr_vecnames
set wr_singlescale
ac lin 3 5.9G 6.1G
{probes}
wrdata stage_ac.dat v(rfin) i(vsense) v(mid)
noise v(mid) vport lin 3 5.9G 6.1G
setplot previous
wrdata stage_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
"""


def stage_deck():
    schematic = (ROOT / "build" / "xschem" / "lna_input_stage.spice").read_text()
    return STAGE_DECK.format(kit=KIT, root=ROOT, pad=PAD_F, load_ohm=LOAD_OHM, load_f=LOAD_F,
                             passives="\n".join(input_equations.passive_lines(schematic)),
                             probes="\n".join(input_equations.probe_lines(DEVICES, instance="xin")))


@pytest.fixture(scope="module")
def input_stage(tmp_path_factory):
    directory = tmp_path_factory.mktemp("input_stage")
    assert (ROOT / "build" / "xschem" / "lna_input_stage.spice").is_file(), "run make netlist first"
    (directory / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    previous = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(directory)
    try:
        run_deck(stage_deck(), directory, "input_stage")
    finally:
        if previous is None:
            del os.environ["SPICE_USERINIT_DIR"]
        else:
            os.environ["SPICE_USERINIT_DIR"] = previous
    devices = input_equations.read_operating_point(directory, tuple(DEVICES), points=3)
    frequency, passives = input_equations.read_passives(directory, points=3)
    ac = read_wrdata(directory / "stage_ac.dat", ["v(rfin)", "i(vsense)", "v(mid)"], complex_values=True, points=3)
    noise = read_wrdata(directory / "stage_noise.dat", ["inoise_spectrum", "onoise_spectrum"], points=3)
    return devices, {key: value[1] for key, value in passives.items()}, ac, noise


def test_input_stage_equations_match_the_schematic(input_stage):
    devices, passives, ac, noise = input_stage
    frequency = ac.scale[1]
    assert frequency == pytest.approx(6e9)
    load = equations.parallel(LOAD_OHM, 1 / (2j * np.pi * frequency * LOAD_F))
    wires = dict.fromkeys(input_equations.WIRES, 0.0)

    # no wires on the schematic; the pad stands where the extraction puts RFIN's wire cap
    bare = input_equations.predict(frequency, devices, passives, wires, {}, port_load=load)
    padded = input_equations.predict(frequency, devices, passives, wires, {("0", "rfin"): PAD_F}, port_load=load)

    simulated_zin = ac["v(rfin)"][1] / ac["i(vsense)"][1]
    assert input_equations.zin_error_db(bare["zin"], simulated_zin) < 0.2, (bare["zin"], simulated_zin)
    simulated_nf = 10 * np.log10(noise_factor(noise["inoise_spectrum"][1]))
    assert abs(padded["nf_db"] - simulated_nf) < 0.2, (padded["nf_db"], simulated_nf)
