import os
import re
from pathlib import Path

import numpy as np
import pytest

from lna.model import equations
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
PASSIVES = ("XRF1", "XRC1", "XRE1", "XRB1", "XCF1", "XCE1", "XCIN")
DEVICES = {"q1a": "q.xin.xq1a.qnpn13g2", "q1b": "q.xin.xq1b.qnpn13g2", "q1c": "q.xin.xq1c.qnpn13g2"}
PARAMETERS = ("ic", "ib", "gm", "gpi", "gx", "cbe", "cbc", "cbep", "cbcp")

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
cpad p1 0 50f
vsense p1 rfin dc 0
xin rfin fb1 fb1 vb1 vcas1 mid isense vcca 0 lna_input_stage
risense isense 0 1g noisy=0

* the output stage's input at 6 GHz and tt (158.7 - 11.1j ohm, tone_model's probe at MID)
cblock mid load 1n
rload load 0 159.5 noisy=0
cload load 0 11.6f

* each passive alone, from its line in the schematic netlist
{passives}

.control
set wr_vecnames
set wr_singlescale
op
{operating_point}
ac lin 3 5.9G 6.1G
wrdata stage_ac.dat v(rfin) i(vsense) v(mid) {currents}
noise v(mid) vport lin 3 5.9G 6.1G
setplot previous
wrdata stage_noise.dat inoise_spectrum onoise_spectrum
.endc
.end
"""


def stage_deck():
    netlist = (ROOT / "build" / "xschem" / "lna_input_stage.spice").read_text()
    passives = []
    for name in PASSIVES:
        found = re.search(rf"^{name} \S+ \S+ (.*)$", netlist, re.M)
        assert found, f"{name} is not in build/xschem/lna_input_stage.spice"
        node = name.lower()
        passives += [f"v{node} {node} 0 dc 0 ac 1", f"{name}_alone {node} 0 {found.group(1).replace('VSS', '0')}"]
    printed = [f"print @{device}[{parameter}]" for device in DEVICES.values() for parameter in PARAMETERS]
    return STAGE_DECK.format(kit=KIT, root=ROOT, passives="\n".join(passives),
                             operating_point="\n".join(printed),
                             currents=" ".join(f"i(v{name.lower()})" for name in PASSIVES))


def operating_point(log):
    values = {}
    for key, device in DEVICES.items():
        for parameter in PARAMETERS:
            found = re.search(rf"^@{re.escape(device)}\[{parameter}\] = (\S+)$", log, re.M | re.I)
            assert found, f"{device} {parameter} not printed"
            values[key, parameter] = float(found.group(1))
    return values


@pytest.fixture(scope="module")
def input_stage(tmp_path_factory):
    directory = tmp_path_factory.mktemp("input_stage")
    assert (ROOT / "build" / "xschem" / "lna_input_stage.spice").is_file(), "run make netlist first"
    (directory / ".spiceinit").write_text("".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    previous = os.environ.get("SPICE_USERINIT_DIR")
    os.environ["SPICE_USERINIT_DIR"] = str(directory)
    try:
        log = run_deck(stage_deck(), directory, "input_stage")
    finally:
        if previous is None:
            del os.environ["SPICE_USERINIT_DIR"]
        else:
            os.environ["SPICE_USERINIT_DIR"] = previous
    names = ["v(rfin)", "i(vsense)", "v(mid)"] + [f"i(v{name.lower()})" for name in PASSIVES]
    return (operating_point(log), read_wrdata(directory / "stage_ac.dat", names, complex_values=True, points=3),
            read_wrdata(directory / "stage_noise.dat", ["inoise_spectrum", "onoise_spectrum"], points=3))


def test_input_stage_equations_match_the_schematic(input_stage):
    point, ac, noise = input_stage
    omega = 2 * np.pi * ac.scale[1]
    assert ac.scale[1] == pytest.approx(6e9)
    impedance = {name: -1 / ac[f"i(v{name.lower()})"][1] for name in PASSIVES}

    # Q1A and Q1B together; VBIC's cbep is the extrinsic base-collector junction
    gm = point["q1a", "gm"] + point["q1b", "gm"]
    collector = point["q1a", "ic"] + point["q1b", "ic"]
    base = point["q1a", "ib"] + point["q1b", "ib"]
    pi = point["q1a", "gpi"] + point["q1b", "gpi"] + 1j * omega * (point["q1a", "cbe"] + point["q1b", "cbe"])
    mu = sum(point[key, "cbc"] + point[key, "cbep"] for key in ("q1a", "q1b"))
    substrate = point["q1a", "cbcp"] + point["q1b", "cbcp"]
    # rbx and re of one Nx=10 device at tt from the kit's scaling, rbi from the operating point
    base_resistance = (6.93 * 0.4 ** 0.95 + 1 / point["q1a", "gx"]) / 2
    emitter = 7.13 * 0.4 / 2 + equations.parallel(impedance["XRE1"], impedance["XCE1"])

    # degenerated device behind rb, Miller on Cmu, and the cascode's emitter node
    inner = pi / (1 + (gm + pi) * emitter)
    cascode = point["q1c", "gm"]
    node = point["q1c", "cbe"] + substrate
    stage_gm = (gm / (1 + (gm + pi) * emitter) / (1 + base_resistance * inner)
                * cascode / (cascode + 1j * omega * node))
    device = (1 / (base_resistance + 1 / inner)
              + 1j * omega * mu * (1 + abs(equations.degenerated_gm(gm, emitter)) / cascode))
    feedback = impedance["XRF1"] + impedance["XCF1"]
    collector_load = point["q1c", "cbc"] + point["q1c", "cbep"] + point["q1c", "cbcp"]
    load = equations.parallel(impedance["XRC1"], 159.5, 1 / (1j * omega * (11.6e-15 + collector_load)))

    # input impedance at RFIN
    bias = 1 / impedance["XRB1"]
    model_zin = equations.input_impedance(stage_gm, feedback, load, device + bias) + impedance["XCIN"]
    simulated_zin = ac["v(rfin)"][1] / ac["i(vsense)"][1]
    assert abs(model_zin / simulated_zin - 1) < 0.05, (model_zin, simulated_zin)

    # noise: the pad, CIN and RB1 fold into the source, referred back to the port's EMF
    pad = 1 / (1j * omega * 50e-15)
    source = equations.parallel(50, pad) + impedance["XCIN"]
    folded = equations.parallel(source, impedance["XRB1"])
    en2, in2, correlation = equations.hbt_noise(collector, gm, base_resistance, np.real(emitter),
                                                collector / base, device, temperature=300.15)
    in2 = in2 + 4 * equations.BOLTZMANN * 300.15 * np.real(bias)
    factor = equations.noise_factor(stage_gm, feedback, load, folded, en2, in2, correlation, device,
                                    temperature=300.15)
    referred = ((factor - 1) * np.real(folded)
                * abs((source + impedance["XRB1"]) / impedance["XRB1"] * (50 + pad) / pad) ** 2 / 50)
    model_nf = 10 * np.log10(1 + referred)
    simulated_nf = 10 * np.log10(noise_factor(noise["inoise_spectrum"][1]))
    assert abs(model_nf - simulated_nf) < 0.2, (model_nf, simulated_nf)
