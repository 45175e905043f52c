import numpy as np
import pytest

from conftest import drop_last_rows, printed_figures, run_post, write_wrdata_file
from lna.function import TONES_HZ, tone_gains
from lna.spice_data import DataError


def run(tmp_path, emf, gains_db, stop=40e-9, step=2e-12):
    """Source EMF and output of three tones; each output tone has its own gain."""
    time = np.arange(0, stop, step)
    source = sum(emf * np.sin(2 * np.pi * f * time) for f in TONES_HZ)
    output = sum(emf / 2 * 10 ** (g / 20) * np.sin(2 * np.pi * f * time + 1.0)
                 for f, g in zip(TONES_HZ, gains_db))
    write_wrdata_file(tmp_path / "function.dat", "time", time, [("v(src1)", source), ("v(p2)", output)])
    return time, source, output


def test_each_tone_gets_its_own_gain_against_the_available_voltage(tmp_path):
    time, source, output = run(tmp_path, 20e-3, (15.0, 14.0, 13.5))
    gains = tone_gains(time, source, output)
    # available voltage is half the EMF, so a factor of 2 would show as 6 dB
    assert [gains[f] for f in TONES_HZ] == pytest.approx([15.0, 14.0, 13.5], abs=0.01)


@pytest.mark.parametrize("gains_db, least", [((15.0, 12.0, 14.0), 12.0), ((12.5, 15.0, 16.0), 12.5),
                                             ((16.0, 15.0, 11.0), 11.0)])
def test_post_prints_the_least_tone_gain(tmp_path, gains_db, least):
    run(tmp_path, 20e-3, gains_db)
    result = run_post("function", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["gain_db"] == pytest.approx(least, abs=0.01)


def test_inverted_output_has_the_same_gain(tmp_path):
    time, source, output = run(tmp_path, 20e-3, (14.0, 14.0, 14.0))
    assert tone_gains(time, source, -output)[6e9] == pytest.approx(14.0, abs=0.01)


def test_missing_input_tone_fails(tmp_path):
    time = np.arange(0, 40e-9, 2e-12)
    with pytest.raises(DataError, match="no input tone"):
        tone_gains(time, np.zeros_like(time), np.sin(2 * np.pi * 6e9 * time))


def test_short_run_fails(tmp_path):
    run(tmp_path, 20e-3, (15.0, 15.0, 15.0), stop=5e-9)
    result = run_post("function", tmp_path)
    assert result.returncode != 0 and result.stdout == ""


def test_truncated_file_fails(tmp_path):
    run(tmp_path, 20e-3, (15.0, 15.0, 15.0))
    drop_last_rows(tmp_path / "function.dat", 1000)
    (tmp_path / "function.dat").write_text((tmp_path / "function.dat").read_text()[:-7])
    result = run_post("function", tmp_path)
    assert result.returncode != 0 and "truncated" in result.stderr
