import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, drop_last_rows, truncate_last_line, write_wrdata_file
from lna.model import blocks, cascade
from lna.model.noise_parameters import correlation_matrix
from lna.noise import BOLTZMANN, T0
from lna.sparam import PortOrderError
from lna.spice_data import DataError

FREQUENCY = np.linspace(3.1e9, 10.6e9, blocks.POINTS)
KT4 = 4 * BOLTZMANN * T0


def attenuator(loss_db, frequency=FREQUENCY):
    """Matched pi pad at 290 K, its noise from its Z matrix (Bosma's theorem)."""
    k = 10 ** (loss_db / 20)
    shunt, series = 50 * (k + 1) / (k - 1), 50 * (k * k - 1) / (2 * k)
    y = np.array([[1 / shunt + 1 / series, -1 / series], [-1 / series, 1 / shunt + 1 / series]])
    z = np.linalg.inv(y)
    transform = np.array([[1, -z[0, 0] / z[1, 0]], [0, -1 / z[1, 0]]])
    noise = KT4 * transform @ z @ transform.T
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 1 / k
    return cascade.two_port(frequency, s, np.broadcast_to(noise, (len(frequency), 2, 2)))


def amplifier(gain_db, fmin, rn=20.0, frequency=FREQUENCY, phase_deg=0.0):
    """Matched unilateral amplifier whose optimum source is 50 ohm."""
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 10 ** (np.asarray(gain_db) / 20) * np.exp(1j * np.radians(phase_deg))
    noise = correlation_matrix(np.broadcast_to(fmin, frequency.shape), rn, 1 / 50)
    return cascade.two_port(frequency, s, noise)


def nf_db(network):
    return 10 * np.log10(cascade.noise_factor(network))


def s21_db(network):
    return 20 * np.log10(np.abs(network.s[:, 1, 0]))


def test_a_matched_pad_has_its_loss_as_noise_figure():
    for loss in (3.0, 6.0):
        assert np.allclose(nf_db(attenuator(loss)), loss, atol=1e-9)


@pytest.mark.parametrize("losses", [(3.0, 6.0), (6.0, 3.0)])
def test_two_pads_in_either_order(losses):
    chain = cascade.chain([attenuator(losses[0]), attenuator(losses[1])])
    assert np.allclose(s21_db(chain), -9.0, atol=1e-9)

    # Friis: F1 + (F2 - 1) / G1, which for matched pads is the total loss
    first, second = (10 ** (loss / 10) for loss in losses)
    assert first + (second - 1) / (1 / first) == pytest.approx(10 ** 0.9)
    assert np.allclose(cascade.noise_factor(chain), 10 ** 0.9, rtol=1e-9)


def test_pad_correlation_matches_its_noise_parameters():
    pad = attenuator(6.0)
    rn = pad.noise[0, 0, 0].real / KT4
    assert np.allclose(pad.noise, correlation_matrix(np.full(len(FREQUENCY), 10 ** 0.6), rn, 1 / 50),
                       rtol=1e-9, atol=1e-30)


@pytest.mark.parametrize("pad_first, factor", [(True, 10 ** 0.6 * 2.0), (False, 2.0 + (10 ** 0.6 - 1) / 10)])
def test_amplifier_and_pad_in_both_orders(pad_first, factor):
    parts = [attenuator(6.0), amplifier(10.0, 2.0)]
    chain = cascade.chain(parts if pad_first else parts[::-1])
    assert np.allclose(s21_db(chain), 4.0, atol=1e-9)
    assert np.allclose(cascade.noise_factor(chain), factor, rtol=1e-9)


def test_noisy_shunt_resistor():
    # 100 ohm across a 50 ohm line: S21 is 0.8 and F is 1 + 50/100
    element = cascade.shunt(FREQUENCY, np.full(len(FREQUENCY), 1 / 100), np.full(len(FREQUENCY), KT4 / 100))
    assert np.allclose(element.s[:, 1, 0], 0.8)
    assert np.allclose(element.s[:, 0, 0], -0.2)
    assert np.allclose(cascade.noise_factor(element), 1.5, rtol=1e-9)
    assert np.allclose(cascade.noise_factor(element, 100), 2.0, rtol=1e-9)


def test_pad_reflection_at_6ghz():
    pad = cascade.pad(np.array([6e9]))
    y = 2j * np.pi * 6e9 * 50e-15 * 50
    assert abs(pad.s[0, 0, 0]) == pytest.approx(abs(y / (2 + y)), rel=1e-12)
    assert abs(pad.s[0, 0, 0]) == pytest.approx(0.04707, abs=1e-5)


@pytest.mark.parametrize("rising", [True, False])
def test_figures_pick_the_worst_in_both_orders(rising):
    slope = (FREQUENCY - 3.1e9) / 7.5e9
    gain = 14 + (slope if rising else 1 - slope)
    chain = cascade.chain([amplifier(gain, 1.5 + (1 - slope if rising else slope))])
    figures = cascade.figures(chain)
    assert figures["s21_min_db"] == pytest.approx(14.0, abs=1e-9)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(2.5), abs=1e-9)
    point = (6e9 - 3.1e9) / 7.5e9
    assert figures["s21_6ghz_db"] == pytest.approx(14 + (point if rising else 1 - point), abs=1e-9)
    assert figures["nf_6ghz_db"] == pytest.approx(10 * np.log10(1.5 + (1 - point if rising else point)),
                                                  abs=1e-9)


def test_cascade_needs_one_grid_and_noise():
    with pytest.raises(DataError):
        cascade.chain([attenuator(3.0), attenuator(6.0, frequency=FREQUENCY[:-1])])
    noiseless = cascade.pad(FREQUENCY)
    with pytest.raises(DataError):
        cascade.chain([noiseless, noiseless])


# block runs

INPUT_S = np.array([[0.2 - 0.1j, 0.05j], [-2.5 + 1.0j, 0.3 + 0.2j]])
OUTPUT_S = np.array([[-0.1 + 0.25j, 0.02], [1.8 - 0.6j, -0.2 - 0.1j]])
DETECTOR_Y = 0.0005 + 0.003j
DETECTOR_NOISE = 8e-24


def write_ac_runs(directory, reverse=None):
    """The fixture's AC runs for known stage S matrices and detector admittance.

    `reverse` names a run whose EMF is put on the other port of its block.
    """
    points = len(FREQUENCY)
    matrices = {"in": INPUT_S, "out": OUTPUT_S}
    gamma = (1 - DETECTOR_Y * 50) / (1 + DETECTOR_Y * 50)
    for ports in blocks.AC_RUNS:
        voltages = {port: np.zeros(points, dtype=complex) for port in blocks.PORTS}
        emfs = {port: np.zeros(points, dtype=complex) for port in blocks.PORTS}
        for port in ports:
            block, side = port.split("_")
            emfs[port][:] = 2
            if block == "det":
                voltages[port][:] = 1 + gamma
                continue
            column = int(side) - 1
            for row in (0, 1):
                voltages[f"{block}_{row + 1}"][:] = matrices[block][row, column] + (row == column)
        if reverse == ports[0]:
            block, side = ports[0].split("_")
            emfs[ports[0]], emfs[f"{block}_{3 - int(side)}"] = emfs[f"{block}_{3 - int(side)}"], emfs[ports[0]]
        vectors = [(f"v({port}_p)", voltages[port]) for port in blocks.PORTS]
        vectors += [(f"v({port}_src)", emfs[port]) for port in blocks.PORTS]
        write_wrdata_file(directory / f"ac_{ports[0]}.dat", "frequency", FREQUENCY, vectors)

    # the detector's noise current into its admittance and the 50 ohm port
    onoise = np.sqrt(DETECTOR_NOISE) / abs(DETECTOR_Y + 1 / 50)
    write_wrdata_file(directory / "noise_detector.dat", "frequency", FREQUENCY,
                      [("inoise_spectrum", np.full(points, 2 * onoise)), ("onoise_spectrum", np.full(points, onoise))])


def test_block_s_parameters_from_the_fixture(tmp_path):
    write_ac_runs(tmp_path)
    for block, expected in (("input", INPUT_S), ("output", OUTPUT_S)):
        frequency, s = blocks.block_s(tmp_path, block)
        assert np.allclose(frequency, FREQUENCY)
        assert np.allclose(s, expected, atol=1e-7)
    assert blocks.leakage_db(tmp_path) < -250


def test_detector_from_the_fixture(tmp_path):
    write_ac_runs(tmp_path)
    frequency, admittance, current = blocks.detector_shunt(tmp_path)
    assert np.allclose(admittance, DETECTOR_Y, rtol=1e-6, atol=0)
    assert np.allclose(current, DETECTOR_NOISE, rtol=1e-6, atol=0)


@pytest.mark.parametrize("run", ["in_2", "out_1"])
def test_a_run_with_its_port_order_reversed_fails(tmp_path, run):
    write_ac_runs(tmp_path, reverse=run)
    with pytest.raises(PortOrderError):
        blocks.block_s(tmp_path, "input")


def test_a_missing_or_truncated_run_fails(tmp_path):
    write_ac_runs(tmp_path)
    (tmp_path / "ac_out_2.dat").unlink()
    with pytest.raises(DataError, match="not found"):
        blocks.block_s(tmp_path, "output")

    write_ac_runs(tmp_path)
    truncate_last_line(tmp_path / "ac_in_2.dat")
    with pytest.raises(DataError, match="truncated"):
        blocks.block_s(tmp_path, "input")

    write_ac_runs(tmp_path)
    drop_last_rows(tmp_path / "noise_detector.dat", 1)
    with pytest.raises(DataError):
        blocks.detector_shunt(tmp_path)


# the split top level

def test_split_cuts_mid_and_rfout_only():
    split = blocks.split_top((ROOT / "netlist" / "uwb_lna.spice").read_text())
    lines = {line.split()[0]: line.split() for line in split.splitlines() if line.startswith("x")}
    assert split.splitlines()[0].split()[1:2] == ["uwb_lna_blocks"]
    assert split.splitlines()[0].split()[-3:] == ["STAGE1_OUT", "STAGE2_IN", "STAGE2_OUT"]
    assert lines["xin"][6] == "STAGE1_OUT"
    assert lines["xout"][1] == "STAGE2_IN" and lines["xout"][6] == "STAGE2_OUT"
    assert lines["xdet"][1] == "RFOUT"
    assert not any("MID" in words for words in lines.values())


def test_split_refuses_a_top_level_it_does_not_know():
    text = (ROOT / "netlist" / "uwb_lna.spice").read_text()
    with pytest.raises(DataError, match="MID"):
        blocks.split_top(text.replace("xdet RFOUT DET", "xdet MID DET"))
    with pytest.raises(DataError, match="xout"):
        blocks.split_top(text.replace("\nxout ", "\nxoutput "))
    with pytest.raises(DataError, match="uwb_lna_probe"):
        blocks.split_top(text.replace("uwb_lna_probe", "uwb_lna_other"))


def test_the_bench_prints_nothing_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "lna.model"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "SIGNOFF_HEADER" in result.stderr


def test_every_deck_output_is_listed(tmp_path):
    # the list is what a rerun clears, so it must name each wrdata file of every deck
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "input_stage_extracted.spice").read_text())
    written = set()
    decks = [*blocks.block_decks("header.spice", netlist).values(), blocks.ip_deck("header.spice", netlist)]
    for deck in decks:
        written |= {line.split()[1] for line in deck.splitlines() if line.startswith("wrdata ")}
    assert written == set(blocks.outputs())
    assert len(written) == 4 + 2 + 2 * len(blocks.SOURCES) + 3 + 2


def write_bias(path, currents):
    write_wrdata_file(path, "frequency", FREQUENCY,
                      [(f"bias_{key}", np.full(len(FREQUENCY), value))
                       for key, value in zip(blocks.BIAS_DEVICES, currents)])


def test_bias_difference(tmp_path):
    write_bias(tmp_path / "bias_ip.dat", [3e-3, 1e-3, 5e-3, 5e-3])
    write_bias(tmp_path / "bias_blocks.dat", [3.03e-3, 1e-3, 4.95e-3, 5e-3])
    differences = blocks.bias_difference_percent(tmp_path)
    assert list(differences) == list(blocks.BIAS_DEVICES)
    assert np.allclose(list(differences.values()), [1.0, 0.0, -1.0, 0.0], atol=1e-9)

    write_bias(tmp_path / "bias_ip.dat", [3e-3, 0.0, 5e-3, 5e-3])
    with pytest.raises(DataError, match="q2"):
        blocks.bias_difference_percent(tmp_path)
    write_bias(tmp_path / "bias_ip.dat", [3e-3, 1e-3, 5e-3, 5e-3])
    drop_last_rows(tmp_path / "bias_ip.dat", 1)
    with pytest.raises(DataError, match="rows"):
        blocks.bias_difference_percent(tmp_path)
    (tmp_path / "bias_ip.dat").unlink()
    with pytest.raises(DataError, match="not found"):
        blocks.bias_difference_percent(tmp_path)
