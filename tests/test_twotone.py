import numpy as np
import pytest

from conftest import printed_figures, run_post, write_wrdata_file
from lna.spice_data import DataError
from lna.twotone import HIGH_HZ, LOW_HZ, intercept

TIME = np.arange(0, 20e-9, 1e-12)


def cubic_amplifier(emf, gain_db, iip3_dbm):
    """Memoryless a1 x + a3 x^3 with a known IIP3, driven by two tones."""
    source = emf * (np.sin(2 * np.pi * LOW_HZ * TIME) + np.sin(2 * np.pi * HIGH_HZ * TIME))
    a1 = 10 ** (gain_db / 20)
    # IIP3 amplitude A satisfies A^2 = 4/3 |a1/a3| at the port (available voltage)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    a3 = -4 / 3 * a1 / amplitude ** 2
    port = source / 2
    return source, a1 * port + a3 * port ** 3


def extrapolated(emf, gain_db, iip3_dbm):
    """What one two-tone measurement of that cubic gives, with its fundamental compressed."""
    a1 = 10 ** (gain_db / 20)
    a3 = -4 / 3 * a1 / (2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    port = emf / 2
    fundamental = abs(a1 * port + 9 / 4 * a3 * port ** 3)
    product = abs(3 / 4 * a3 * port ** 3)
    pin = 10 * np.log10(port ** 2 / 100 / 1e-3)
    return pin + 10 * np.log10(fundamental / product)


@pytest.mark.parametrize("iip3", [-12.0, -5.0])
def test_known_intercept_of_a_cubic(iip3):
    source, output = cubic_amplifier(20e-3, 15.0, iip3)
    result = intercept(TIME, source, output)
    assert extrapolated(20e-3, 15.0, iip3) == pytest.approx(iip3, abs=0.3)
    assert result["iip3_dbm"] == pytest.approx(extrapolated(20e-3, 15.0, iip3), abs=0.02)
    assert result["pin_dbm"] == pytest.approx(-30.0, abs=0.01)
    # the fundamental is compressed by the same cubic
    a1 = 10 ** (15.0 / 20)
    a3 = -4 / 3 * a1 / (2 * 50 * 1e-3 * 10 ** (iip3 / 10))
    assert result["gain_db"] == pytest.approx(20 * np.log10(a1 + 9 / 4 * a3 * 10e-3 ** 2), abs=0.02)


def test_the_worse_product_sets_the_figure():
    source, output = cubic_amplifier(20e-3, 15.0, -10.0)
    # an extra product on one side only must lower the intercept by the same amount either way
    for frequency in (2 * LOW_HZ - HIGH_HZ, 2 * HIGH_HZ - LOW_HZ):
        extra = output + 2e-3 * np.sin(2 * np.pi * frequency * TIME)
        assert intercept(TIME, source, extra)["iip3_dbm"] < -11.0


def test_unequal_input_tones_fail():
    source, output = cubic_amplifier(20e-3, 15.0, -10.0)
    with pytest.raises(DataError, match="differ"):
        intercept(TIME, source + 5e-3 * np.sin(2 * np.pi * LOW_HZ * TIME), output)


def test_post_reads_its_file(tmp_path):
    source, output = cubic_amplifier(20e-3, 15.0, -8.0)
    write_wrdata_file(tmp_path / "twotone.dat", "time", TIME, [("v(src1)", source), ("v(p2)", output)])
    result = run_post("twotone", tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result.stdout)["iip3_dbm"] == pytest.approx(-8.0, abs=0.1)
    (tmp_path / "twotone.dat").unlink()
    assert run_post("twotone", tmp_path).returncode != 0
