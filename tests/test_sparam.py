import shutil

import numpy as np
import pytest
import skrf

from conftest import (drop_last_rows, garble, printed_figures, run_ngspice_deck, run_post,
                      truncate_last_line, write_wrdata_file)
from lna import sparam
from lna.spice_data import DataError, check_sweep, read_wrdata

VECTORS = ["v(p1)", "v(p2)", "v(src1)", "v(src2)"]
PAD_DB = 6.0


def write_runs(directory, frequency, s, emf=2.0, leak=0.0):
    """Port files for a two-port S (points x 2 x 2), as the sparam testbench writes them.

    `leak` is an EMF left on port 1 during the port 2 run.
    """
    incident = emf / 2
    zero = np.zeros(len(frequency), dtype=complex)
    drive = np.full(len(frequency), emf, dtype=complex)
    for port, name in ((0, "sparam_port1.dat"), (1, "sparam_port2.dat")):
        p1 = incident * (s[:, 0, port] + (port == 0))
        p2 = incident * (s[:, 1, port] + (port == 1))
        sources = (drive, zero) if port == 0 else (zero + leak, drive)
        write_wrdata_file(directory / name, "frequency", frequency,
                          [("v(p1)", p1), ("v(p2)", p2), ("v(src1)", sources[0]), ("v(src2)", sources[1])])


def rollett(s):
    det = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - abs(s[:, 0, 0]) ** 2 - abs(s[:, 1, 1]) ** 2 + abs(det) ** 2) / (2 * abs(s[:, 0, 1] * s[:, 1, 0]))
    return k, abs(det)


def from_db(db, degrees=0.0):
    return 10 ** (np.asarray(db) / 20) * np.exp(1j * np.radians(degrees))


def amplifier(frequency):
    """Synthetic amplifier with known band figures and every worst at a different place.

    In band S21 rises from 14 to 15 dB, S11 is worst (-9 dB) at 3.1 GHz and S22
    (-12 dB) at 10.6 GHz. Out of band every figure is far worse, so a band
    that is too wide shows at once. S12 rises towards 20 GHz, so K is least at
    the top of the stability span, outside the band.
    """
    f = frequency / 1e9
    inside = (f >= 3.1 - 1e-9) & (f <= 10.6 + 1e-9)
    s = np.empty((len(f), 2, 2), dtype=complex)
    s[:, 1, 0] = from_db(np.where(inside, 14 + (f - 3.1) / 7.5, 3.0), -20 * f)
    s[:, 0, 0] = from_db(np.where(inside, -9 - (f - 3.1) / 2.5, -1.0), 30 + f)
    s[:, 1, 1] = from_db(np.where(inside, -15 + (f - 3.1) / 2.5, -2.0), -50 + 2 * f)
    s[:, 0, 1] = from_db(-40 + f, 90 - 3 * f)
    return s


def mirrored(s):
    return s[:, ::-1, ::-1]


LIN_GRID = np.arange(1, 201) * 1e8


# reader

def test_reader_reads_an_ngspice_ac_file(attenuator_run):
    data = read_wrdata(attenuator_run / "sparam_port1.dat", VECTORS, complex_values=True, points=116)
    assert data.scale[0] == pytest.approx(1e8) and data.scale[-1] == pytest.approx(2e10)
    assert np.allclose(data["v(src1)"], 2) and np.all(data["v(src2)"] == 0)
    assert np.allclose(data["v(p1)"], 1, atol=1e-6)
    assert np.allclose(data["v(p2)"], 10 ** (-PAD_DB / 20), rtol=1e-5)


def test_reader_refuses_reversed_column_order(attenuator_run):
    with pytest.raises(DataError, match="header"):
        read_wrdata(attenuator_run / "sparam_port1.dat", ["v(p2)", "v(p1)", "v(src1)", "v(src2)"],
                    complex_values=True)


def test_reader_refuses_a_complex_file_read_as_real(attenuator_run):
    with pytest.raises(DataError, match="header"):
        read_wrdata(attenuator_run / "sparam_port1.dat", VECTORS)


def test_reader_refuses_missing_rows(attenuator_run, tmp_path):
    copy = tmp_path / "sparam_port1.dat"
    shutil.copy(attenuator_run / "sparam_port1.dat", copy)
    drop_last_rows(copy, 3)
    with pytest.raises(DataError, match="113 data rows, expected 116"):
        read_wrdata(copy, VECTORS, complex_values=True, points=116)


def test_reader_refuses_a_short_last_line(attenuator_run, tmp_path):
    copy = tmp_path / "sparam_port1.dat"
    shutil.copy(attenuator_run / "sparam_port1.dat", copy)
    truncate_last_line(copy, keep_characters=40)
    with pytest.raises(DataError, match="truncated"):
        read_wrdata(copy, VECTORS, complex_values=True)

    # cut exactly after a number, with the newline lost
    text = (attenuator_run / "sparam_port1.dat").read_text()
    copy.write_text(text[:text.rstrip().rfind("e") + 4])
    with pytest.raises(DataError, match="truncated|columns"):
        read_wrdata(copy, VECTORS, complex_values=True)


@pytest.mark.parametrize("bad", ["1.2345x7e-03", "nan", "-inf", "1.5", "***"])
def test_reader_refuses_a_garbled_number(attenuator_run, tmp_path, bad):
    copy = tmp_path / "sparam_port1.dat"
    shutil.copy(attenuator_run / "sparam_port1.dat", copy)
    garble(copy, 40, bad)
    with pytest.raises(DataError, match="line 41"):
        read_wrdata(copy, VECTORS, complex_values=True)


def test_reader_refuses_empty_missing_and_headless_files(tmp_path):
    with pytest.raises(DataError, match="not found"):
        read_wrdata(tmp_path / "absent.dat", VECTORS, complex_values=True)
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(DataError, match="empty"):
        read_wrdata(tmp_path / "empty.dat", VECTORS, complex_values=True)
    (tmp_path / "header.dat").write_text(" frequency       v(p1)           v(p1)          \n")
    with pytest.raises(DataError, match="no data"):
        read_wrdata(tmp_path / "header.dat", ["v(p1)"], complex_values=True)
    (tmp_path / "bare.dat").write_text(" 1.00000000e+08  1.00000000e+00  0.00000000e+00 \n")
    with pytest.raises(DataError, match="header"):
        read_wrdata(tmp_path / "bare.dat", ["v(p1)"], complex_values=True)


def test_sweep_check_finds_a_missing_middle_row():
    grid = np.geomspace(1e8, 2e10, 116)
    check_sweep(grid, 1e8, 2e10)
    check_sweep(LIN_GRID, 1e8, 2e10)
    with pytest.raises(DataError, match="uneven"):
        check_sweep(np.delete(grid, 50), 1e8, 2e10)
    with pytest.raises(DataError, match="cover"):
        check_sweep(grid[:-1], 1e8, 2e10)


# matched attenuator through ngspice

def test_attenuator_returns_its_known_s_parameters(attenuator_run):
    network = sparam.read_network(attenuator_run)
    s = network.s
    assert np.allclose(20 * np.log10(abs(s[:, 1, 0])), -PAD_DB, atol=0.05)
    assert np.allclose(20 * np.log10(abs(s[:, 0, 1])), -PAD_DB, atol=0.05)
    assert np.all(abs(s[:, 0, 0]) < 0.01) and np.all(abs(s[:, 1, 1]) < 0.01)

    found = sparam.figures(network)
    loss = 10 ** (-PAD_DB / 20)
    assert found["s21_min_db"] == pytest.approx(-PAD_DB, abs=0.05)
    assert found["s11_max_db"] < -40 and found["s22_max_db"] < -40
    assert found["flatness_db"] < 0.01
    assert found["k_min"] == pytest.approx((1 + loss ** 4) / (2 * loss ** 2), rel=1e-3)
    assert found["delta_max"] == pytest.approx(loss ** 2, rel=1e-3)


def test_asymmetric_network_with_pads_matches_circuit_analysis(tmp_path):
    run_ngspice_deck("pad_network.sp", tmp_path)
    network = sparam.read_network(tmp_path)

    # shunt pad, pi pad, series 20 ohm, shunt pad, as ABCD matrices
    omega = 2 * np.pi * network.f
    ones, zeros = np.ones_like(omega), np.zeros_like(omega)

    def series(z):
        return np.moveaxis(np.array([[ones, z * ones], [zeros, ones]]), -1, 0)

    def shunt(y):
        return np.moveaxis(np.array([[ones, zeros], [y * ones, ones]]), -1, 0)

    pad = shunt(1j * omega * 50e-15)
    chain = pad @ shunt(1 / 150) @ series(37) @ shunt(1 / 150) @ series(20) @ pad
    expected = skrf.Network(frequency=network.frequency, a=chain, z0=50)
    assert np.allclose(network.s, expected.s, atol=1e-6)
    found = sparam.figures(network)
    assert found["s22_max_db"] > found["s11_max_db"] + 3


def test_swapped_port_files_are_caught(attenuator_run, tmp_path):
    shutil.copy(attenuator_run / "sparam_port1.dat", tmp_path / "sparam_port2.dat")
    shutil.copy(attenuator_run / "sparam_port2.dat", tmp_path / "sparam_port1.dat")
    with pytest.raises(sparam.PortOrderError, match="reversed"):
        sparam.read_network(tmp_path)


def test_a_run_driving_both_ports_is_caught(tmp_path):
    write_runs(tmp_path, LIN_GRID, amplifier(LIN_GRID), leak=1e-3)
    with pytest.raises(sparam.PortOrderError, match="port 1 is driven too"):
        sparam.read_network(tmp_path)


# figures with known answers

@pytest.mark.parametrize("emf", [1.0, 2.0])
def test_figures_of_a_synthetic_amplifier(tmp_path, emf):
    s = amplifier(LIN_GRID)
    write_runs(tmp_path, LIN_GRID, s, emf=emf)
    found = sparam.figures(sparam.read_network(tmp_path))
    k, det = rollett(s)
    assert found["s21_min_db"] == pytest.approx(14.0, abs=1e-4)
    assert found["flatness_db"] == pytest.approx(1.0, abs=1e-4)
    assert found["s11_max_db"] == pytest.approx(-9.0, abs=1e-4)
    assert found["s22_max_db"] == pytest.approx(-12.0, abs=1e-4)
    assert found["k_min"] == pytest.approx(np.min(k), rel=1e-5)
    assert found["delta_max"] == pytest.approx(np.max(det), rel=1e-5)
    assert not 3.1e9 <= LIN_GRID[np.argmin(k)] <= 10.6e9


def test_figures_follow_the_ports_when_the_network_is_turned_round(tmp_path):
    s = mirrored(amplifier(LIN_GRID))
    write_runs(tmp_path, LIN_GRID, s)
    found = sparam.figures(sparam.read_network(tmp_path))
    assert found["s11_max_db"] == pytest.approx(-12.0, abs=1e-4)
    assert found["s22_max_db"] == pytest.approx(-9.0, abs=1e-4)
    assert found["s21_min_db"] == pytest.approx(-40 + 3.1, abs=1e-4)
    assert found["flatness_db"] == pytest.approx(7.5, abs=1e-4)


@pytest.mark.parametrize("slope", [-0.2, 0.2])
def test_band_edges_off_the_grid_are_interpolated(tmp_path, slope):
    grid = np.geomspace(1e8, 2e10, 116)
    s = amplifier(grid)
    s[:, 1, 0] = from_db(16 + slope * (grid / 1e9 - 10), -20 * grid / 1e9)
    write_runs(tmp_path, grid, s)
    found = sparam.figures(sparam.read_network(tmp_path))
    worst_edge = 3.1 if slope > 0 else 10.6
    assert found["s21_min_db"] == pytest.approx(16 + slope * (worst_edge - 10), abs=2e-3)
    assert found["flatness_db"] == pytest.approx(abs(slope) * 7.5, abs=2e-3)


@pytest.mark.parametrize("low, high", [(1e8, 15e9), (4e9, 20e9), (1e9, 20e9)])
def test_data_short_of_the_span_is_refused(tmp_path, low, high):
    grid = LIN_GRID[(LIN_GRID >= low - 1) & (LIN_GRID <= high + 1)]
    write_runs(tmp_path, grid, amplifier(grid))
    with pytest.raises(DataError, match="cover"):
        sparam.read_network(tmp_path)


# post entry

def test_post_prints_the_attenuator_figures(attenuator_run):
    result = run_post("sparam", attenuator_run)
    assert result.returncode == 0, result.stderr
    found = printed_figures(result.stdout)
    assert list(found) == ["s21_min_db", "s11_max_db", "s22_max_db", "k_min", "delta_max", "flatness_db"]
    assert found["s21_min_db"] == pytest.approx(-PAD_DB, abs=0.05)
    assert found["s11_max_db"] < -40


@pytest.mark.parametrize("damage", ["garbled", "truncated", "short", "missing"])
def test_post_fails_on_bad_input(attenuator_run, tmp_path, damage):
    for name in sparam.PORT_FILES:
        shutil.copy(attenuator_run / name, tmp_path / name)
    target = tmp_path / "sparam_port2.dat"
    if damage == "garbled":
        garble(target, 7)
    elif damage == "truncated":
        drop_last_rows(target, 1)
    elif damage == "short":
        truncate_last_line(target)
    else:
        target.unlink()
    result = run_post("sparam", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sparam_port" in result.stderr
