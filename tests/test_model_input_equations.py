import numpy as np
import pytest

from conftest import CASES
from lna.model import equations, input_equations
from lna.spice_data import DataError

SCHEMATIC = """\
** input stage for the name tests
.subckt lna_input_stage RFIN FBI FBO VB1 VCAS1 OUT ISENSE VCCA VSS
XCIN FBI RFIN cap_cmim w=58e-6 l=58e-6 m=1
XRB1 VB1 FBI VSS rppd w=0.5e-6 l=4.54e-6 m=1 b=0
XQ1A C1 FBI E1 VSS npn13G2 Nx=10
XQ1B C1 FBI E1 VSS npn13G2 Nx=10
XRE1 E1 VSS VSS rsil w=10e-6 l=5.285e-6 m=1 b=0
XCE1 E1 VSS cap_cmim w=48e-6 l=48e-6 m=1
XQ1C OUT VCAS1 C1 VSS npn13G2 Nx=5
XRC1 VCCA OUT VSS rppd w=4e-6 l=3.575e-6 m=1 b=0
XRF1 OUT F1 VSS rppd w=2e-6 l=2.55e-6 m=1 b=0
XCF1 FBO F1 cap_cmim w=21.6e-6 l=21.6e-6 m=1
.ends
"""

EXTRACTED = (CASES / "input_stage_extracted.spice").read_text()


def test_renamed_pair_is_found_by_its_nets():
    names = input_equations.device_names(EXTRACTED, SCHEMATIC)
    assert names == {"Q1A": "x8", "Q1B": "x9", "Q1C": "xq1c"}
    lines = input_equations.probe_lines(names)
    assert "let eq_q1a_gm = @q.xdut.xin.x8.qnpn13g2[gm]" in lines
    assert "let eq_q1b_rbx = @xdut.xin.x9:npn13g2_nx_vbic[rbx]" in lines
    assert not any("xq1a" in line for line in lines)


@pytest.mark.parametrize("change", [
    ("X9 c1 FBI e1 VSS npn13g2 nx=10\n", ""),
    ("X9 c1 FBI e1 VSS npn13g2 nx=10", "X9 c1 FBI e1 VSS npn13g2 nx=8"),
    ("XQ1C OUT VCAS1 c1", "XQ1C OUT VCAS1 e1"),
    (".subckt lna_input_stage", ".subckt lna_other"),
])
def test_a_missing_or_changed_device_is_a_data_error(change):
    with pytest.raises(DataError):
        input_equations.device_names(EXTRACTED.replace(*change), SCHEMATIC)


def test_passive_probes_keep_the_schematic_sizes():
    lines = input_equations.passive_lines(SCHEMATIC)
    assert "xeq_rf1 eq_rf1 0 0 rppd w=2e-6 l=2.55e-6 m=1 b=0" in lines
    assert "xeq_cin eq_cin 0 cap_cmim w=58e-6 l=58e-6 m=1" in lines
    with pytest.raises(DataError):
        input_equations.passive_lines(SCHEMATIC.replace("XRB1", "XRB9"))


def test_wire_capacitances_are_lumped_by_net():
    lumped = input_equations.wire_capacitances(EXTRACTED)
    # FBO is FBI in the IP, VB1 counts as ground, and the resistor body's floating net is left out
    assert lumped[("0", "fbi")] == pytest.approx(1.3e-14 + 2.9e-15)
    assert lumped[("e1", "fbi")] == pytest.approx(1.1e-14)
    assert lumped[("0", "rfin")] == pytest.approx(3.2e-14 + 1e-18)
    assert lumped[("c1", "fbi")] == pytest.approx(2e-15)
    assert len(lumped) == 4


def test_zin_error_counts_phase():
    assert input_equations.zin_error_db(50, 50) == 0
    assert input_equations.zin_error_db(50j, 50) == pytest.approx(20 * np.log10(1 + np.sqrt(2)))


# an ideal transistor: no capacitance, no base or emitter resistance, an ideal cascode
IDEAL = {"ic": 5e-3, "ib": 5e-6, "gm": 0.1, "gpi": 1e-4, "gx": 1e12, "cbe": 0, "cbex": 0, "cbc": 0,
         "cbcx": 0, "cbep": 0, "cbcp": 0, "p": 0, "temp": 16.85, "rbx": 0, "re": 1e-12, "rbp": 1e12,
         "xrbx": 0, "xre": 0, "xrbp": 0, "tnom": 27, "rth": 0, "cbeo": 0, "cbco": 0}
PASSIVES = {"RF1": 350.0, "CF1": 1e-9, "RC1": 200.0, "RE1": 5.0, "CE1": 1e12, "RB1": 1e12, "CIN": 1e-9}


def test_ideal_stage_reduces_to_the_design_equations():
    pair = dict(IDEAL, ic=IDEAL["ic"] / 2, ib=IDEAL["ib"] / 2, gm=IDEAL["gm"] / 2, gpi=IDEAL["gpi"] / 2)
    cascode = dict(IDEAL, gm=1e9, gpi=0)
    devices = {"Q1A": pair, "Q1B": pair, "Q1C": cascode}
    wires = dict.fromkeys(input_equations.WIRES, 0.0)
    result = input_equations.predict(6e9, devices, PASSIVES, wires, {}, port_load=100.0)

    # gm' = gm / (1 + (gm + gpi) RE1), and gpi seen through the degeneration at the base
    through = (IDEAL["gm"] + IDEAL["gpi"]) * 5.0
    stage_gm = IDEAL["gm"] / (1 + through)
    device = IDEAL["gpi"] / (1 + through)
    load = equations.parallel(200.0, 100.0)
    zin = equations.input_impedance(stage_gm, 350.0, load, device)
    assert result["zin"] == pytest.approx(zin, rel=1e-6)

    en2, in2, correlation = equations.hbt_noise(IDEAL["ic"], IDEAL["gm"], 0, 5.0, 1000, device,
                                                temperature=290)
    in2 = in2 + 4 * equations.BOLTZMANN * 290 / 1e12
    factor = equations.noise_factor(stage_gm, 350.0, load, 50.0, en2, in2, correlation, device,
                                    temperature=290, load_noise=4 * equations.BOLTZMANN * 290 / 200)
    assert result["nf_db"] == pytest.approx(10 * np.log10(factor), abs=1e-6)
