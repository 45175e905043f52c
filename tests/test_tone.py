import numpy as np
import pytest

from conftest import run_ngspice_deck
from lna.spice_data import DataError, read_wrdata
from lna.tone import gain_db, tone

FREQUENCY = 6e9
PERIOD = 1 / FREQUENCY


def uneven_time(periods=12, points_per_period=40, seed=1):
    """Time points with random steps, as a transient run returns them."""
    generator = np.random.default_rng(seed)
    steps = PERIOD / points_per_period * generator.uniform(0.3, 1.7, periods * points_per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= periods * PERIOD]


def wave(time, amplitude, degrees, offset=0.0):
    """A tone with DC and a second harmonic that the measurement must reject."""
    phase = 2 * np.pi * FREQUENCY * time + np.radians(degrees)
    return offset + amplitude * np.cos(phase) + 0.3 * amplitude * np.cos(2 * phase + 1.0)


@pytest.mark.parametrize("amplitude, degrees", [(0.7, -40.0), (0.05, 135.0), (1.2, 0.0)])
def test_amplitude_and_phase_of_a_known_tone(amplitude, degrees):
    time = uneven_time()
    found = tone(time, wave(time, amplitude, degrees, offset=0.4), FREQUENCY, periods=8)
    assert found.amplitude == pytest.approx(amplitude, rel=2e-4)
    assert found.phase_deg == pytest.approx(degrees, abs=0.05)


def test_sine_lags_cosine_by_90_degrees():
    time = uneven_time()
    found = tone(time, np.sin(2 * np.pi * FREQUENCY * time), FREQUENCY, periods=10)
    assert found.amplitude == pytest.approx(1.0, rel=2e-4)
    assert found.phase_deg == pytest.approx(-90.0, abs=0.05)


def test_gain_between_two_waveforms_in_both_orders():
    time = uneven_time()
    small, large = wave(time, 0.25, 10.0), wave(time, 1.0, -70.0)
    assert gain_db(time, small, large, FREQUENCY, periods=8) == pytest.approx(20 * np.log10(4), abs=1e-3)
    assert gain_db(time, large, small, FREQUENCY, periods=8) == pytest.approx(-20 * np.log10(4), abs=1e-3)


def test_window_picks_the_requested_periods():
    # the tone steps from 1.0 to 0.5 after six periods
    time = uneven_time()
    values = np.where(time < 6 * PERIOD, 1.0, 0.5) * np.cos(2 * np.pi * FREQUENCY * time)
    assert tone(time, values, FREQUENCY, periods=4, start=PERIOD).amplitude == pytest.approx(1.0, rel=1e-3)
    assert tone(time, values, FREQUENCY, periods=4).amplitude == pytest.approx(0.5, rel=1e-3)


def test_window_longer_than_the_data_is_refused():
    time = uneven_time(periods=3)
    with pytest.raises(DataError, match="outside the data"):
        tone(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, periods=4)
    with pytest.raises(DataError, match="outside the data"):
        tone(time, np.cos(2 * np.pi * FREQUENCY * time), FREQUENCY, periods=2, start=1.5 * PERIOD)


def test_missing_data_is_refused():
    time = uneven_time()
    values = np.cos(2 * np.pi * FREQUENCY * time)
    gap = (time > 5 * PERIOD) & (time < 5.5 * PERIOD)
    with pytest.raises(DataError, match="data missing"):
        tone(time[~gap], values[~gap], FREQUENCY, periods=8)
    broken = values.copy()
    broken[100] = np.nan
    with pytest.raises(DataError, match="not finite"):
        tone(time, broken, FREQUENCY, periods=8)
    with pytest.raises(DataError, match="equal length"):
        tone(time, values[:-1], FREQUENCY, periods=8)
    with pytest.raises(DataError, match="whole number"):
        tone(time, values, FREQUENCY, periods=2.5)
    with pytest.raises(DataError, match="too few"):
        tone(time[:3], values[:3], FREQUENCY, periods=1)


def test_rc_low_pass_in_ngspice(tmp_path):
    run_ngspice_deck("rc_tone.sp", tmp_path)
    data = read_wrdata(tmp_path / "tone.dat", ["v(in)", "v(out)"], scale="time")
    frequency = 200e6
    pole = 2 * np.pi * frequency * 1e3 * 1e-12

    # sin(VO VA FREQ TD THETA PHASE) with PHASE 30 is a cosine at -60 degrees
    source = tone(data.scale, data["v(in)"], frequency, periods=4)
    assert source.amplitude == pytest.approx(0.5, rel=1e-4)
    assert source.phase_deg == pytest.approx(-60.0, abs=0.05)

    output = tone(data.scale, data["v(out)"], frequency, periods=4)
    assert output.amplitude == pytest.approx(0.5 / np.hypot(1, pole), rel=1e-3)
    assert output.phase_deg == pytest.approx(-60.0 - np.degrees(np.arctan(pole)), abs=0.1)
    assert gain_db(data.scale, data["v(in)"], data["v(out)"], frequency, periods=4) == pytest.approx(
        -10 * np.log10(1 + pole ** 2), abs=0.01)
