import math

import numpy as np
import pytest
from numpy.polynomial import Polynomial as Series

from lna.model.nonlinear import (FREQUENCY, STOP, TONE_EMF, Polynomial, Response, available_dbm, cascade,
                                 common_period, fit, main, measure, output_impedance, render)
from lna.twotone import intercept
from lna.spice_data import DataError
from tests.conftest import write_wrdata_file

INPUT = Polynomial(a1=-2.7, a2=-8.0, a3=20.0)
OUTPUT = Polynomial(a1=-1.0, a2=-0.5, a3=2.8)


FIFTH_INPUT = Polynomial(a1=-2.7, a2=-8.0, a3=20.0, a4=-240.0, a5=-2400.0)
FIFTH_OUTPUT = Polynomial(a1=-1.0, a2=-0.5, a3=2.8, a4=-8.6, a5=39.0)


def composed(first, second):
    """second(first(x)) by series arithmetic, up to x^5."""
    inner = Series([0, first.a1, first.a2, first.a3, first.a4, first.a5])
    outer = sum(coefficient * inner ** power
                for power, coefficient in enumerate([0, second.a1, second.a2, second.a3, second.a4, second.a5]))
    return tuple(outer.coef[1:6])


def twotone_transient(polynomial, emf, low=5.9e9, high=6.1e9):
    """Two tones through the polynomial, sampled over 10 ns as lna.twotone reads a bench."""
    time = np.linspace(0, 10e-9, 20001)
    source = emf * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
    output = sum(coefficient * source ** power for power, coefficient in enumerate(polynomial.coefficients()))
    return time, source, output


def test_intercept_of_a_known_polynomial():
    # sqrt(4/3 * 3/4) = 1 V of EMF, so 0.5 V across 50 ohm: 10 log(2.5) dBm
    polynomial = Polynomial(a1=-3.0, a2=5.0, a3=4.0)
    assert polynomial.intercept() == pytest.approx(1.0)
    assert available_dbm(polynomial.intercept()) == pytest.approx(10 * math.log10(2.5))
    assert Polynomial(-3.0, 0.0, -4.0).intercept() == pytest.approx(1.0)
    with pytest.raises(DataError):
        Polynomial(1.0, 0.0, 0.0).intercept()


@pytest.mark.parametrize("first, second", [(INPUT, OUTPUT), (OUTPUT, INPUT), (FIFTH_INPUT, FIFTH_OUTPUT),
                                           (FIFTH_OUTPUT, FIFTH_INPUT)])
def test_cascade_matches_series_composition(first, second):
    whole = cascade(first, second)
    assert (whole.a1, whole.a2, whole.a3, whole.a4, whole.a5) == pytest.approx(composed(first, second))


@pytest.mark.parametrize("polynomial", [INPUT, FIFTH_INPUT, cascade(FIFTH_INPUT, FIFTH_OUTPUT)])
@pytest.mark.parametrize("emf", [0.002, TONE_EMF, 0.04])
def test_twotone_intercept_matches_a_measured_two_tone(polynomial, emf):
    # the closed form against lna.twotone's own measurement of the same polynomial
    measured = intercept(*twotone_transient(polynomial, emf))
    assert available_dbm(polynomial.twotone_intercept(emf)) == pytest.approx(measured["iip3_dbm"], abs=1e-3)


def test_twotone_intercept_falls_with_level_under_a_fifth_order_term():
    # with a5 of the same sign as a3 the products grow faster than the cube, so a -30 dBm test
    # reads below the small-signal intercept, and without a5 the two agree at a low level
    whole = cascade(FIFTH_INPUT, FIFTH_OUTPUT)
    assert whole.a5 * whole.a3 > 0
    small = available_dbm(whole.intercept())
    assert available_dbm(whole.twotone_intercept(1e-5)) == pytest.approx(small, abs=1e-4)
    assert available_dbm(whole.twotone_intercept(TONE_EMF)) < small - 0.3
    assert available_dbm(INPUT.twotone_intercept(1e-5)) == pytest.approx(available_dbm(INPUT.intercept()), abs=1e-6)
    with pytest.raises(DataError):
        Polynomial(1.0, 2.0, 0.0).twotone_intercept(TONE_EMF)


def test_common_period_of_the_tones_and_products():
    assert common_period(5.9e9, 6.1e9, 5.7e9, 6.3e9) == pytest.approx(10e-9)
    assert common_period(5.5e9, 6.5e9, 4.5e9, 7.5e9) == pytest.approx(2e-9)
    assert common_period(5.99e9, 6.01e9, 5.97e9, 6.03e9) == pytest.approx(100e-9)
    with pytest.raises(DataError):
        common_period(6e9, 0.0)


def test_cascade_intercepts_in_both_orders():
    # c3 = 20 (-1) + 2 (-2.7)(-8)(-0.5) + (-2.7)^3 2.8 = -96.7124 against c1 = 2.7,
    # so 0.19293 V of EMF, 93.06 uW available
    forward = cascade(INPUT, OUTPUT)
    assert forward.a3 == pytest.approx(-96.7124)
    assert available_dbm(forward.intercept()) == pytest.approx(-10.3124, abs=1e-3)

    # 2.8 (-2.7) + 2 (-1)(-0.5)(-8) + (-1)^3 20 = -35.56, so 0.31818 V, 253.1 uW
    backward = cascade(OUTPUT, INPUT)
    assert backward.a3 == pytest.approx(-35.56)
    assert available_dbm(backward.intercept()) == pytest.approx(-5.9672, abs=1e-3)

    # the second-order term is a fifth of c3 here, so a doubled or flipped a2 or a flipped a3 must show
    reference = available_dbm(forward.intercept())
    for first in (Polynomial(INPUT.a1, -INPUT.a2, INPUT.a3), Polynomial(INPUT.a1, 2 * INPUT.a2, INPUT.a3),
                  Polynomial(INPUT.a1, INPUT.a2, -INPUT.a3)):
        assert abs(available_dbm(cascade(first, OUTPUT).intercept()) - reference) > 0.5


def synthetic_run(path, polynomial, amplitude, fifth=0.0, lag_deg=-13.0, frequency=FREQUENCY):
    """A transient of x = A cos(wt + 30 deg) through the polynomial behind a pure delay."""
    time = np.linspace(0, STOP, 2501)
    omega = 2 * np.pi * frequency
    delay = -np.radians(lag_deg) / omega
    source = amplitude * np.cos(omega * time + np.radians(30))
    late = amplitude * np.cos(omega * (time - delay) + np.radians(30))
    output = (polynomial.a1 * late + polynomial.a2 * late ** 2 + polynomial.a3 * late ** 3
              + fifth * late ** 5 + 1.7)
    write_wrdata_file(path, "time", time, [("v(src)", source), ("v(mid)", output), ("v(p2)", output)])
    return path


@pytest.mark.parametrize("polynomial, frequency", [(INPUT, FREQUENCY), (Polynomial(a1=1.5, a2=2.0, a3=-6.0), 3.1e9)])
def test_fit_recovers_known_coefficients(tmp_path, polynomial, frequency):
    levels = (0.002, 0.03, 0.06)
    responses = [measure(synthetic_run(tmp_path / f"run{index}.dat", polynomial, level, fifth=-300.0,
                                       frequency=frequency), "v(src)", "v(mid)", frequency)
                 for index, level in enumerate(levels)]
    assert responses[0].amplitude == pytest.approx(0.002, rel=1e-6)
    found = fit(responses)
    assert found.a1 == pytest.approx(polynomial.a1, rel=1e-4)
    assert found.a2 == pytest.approx(polynomial.a2, rel=1e-3)
    assert found.a3 == pytest.approx(polynomial.a3, rel=1e-3)
    assert found.a5 == pytest.approx(-300.0, rel=2e-2)


def test_fit_refuses_too_few_or_repeated_levels():
    response = Response(0.01, -2.7 + 0.1j, -8.0 + 0j)
    with pytest.raises(DataError):
        fit([response, Response(0.05, -2.6 + 0.1j, -8.0 + 0j)])
    with pytest.raises(DataError):
        fit([response, response, Response(0.05, -2.6 + 0.1j, -8.0 + 0j)])


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(DataError):
        measure(tmp_path / "absent.dat", "v(src)", "v(mid)")

    good = synthetic_run(tmp_path / "good.dat", INPUT, 0.03)
    lines = good.read_text().split("\n")

    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:1500] + [lines[1500].replace("e", "x", 1)] + lines[1501:]))
    with pytest.raises(DataError):
        measure(garbled, "v(src)", "v(mid)")

    # a run that stopped early still holds whole periods, so its end must be checked
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:2301]) + "\n")
    with pytest.raises(DataError):
        measure(short, "v(src)", "v(mid)")

    swapped = tmp_path / "swapped.dat"
    swapped.write_text(good.read_text().replace("v(mid)", "v(out)", 1))
    with pytest.raises(DataError):
        measure(swapped, "v(src)", "v(mid)")


def test_output_impedance_from_the_probe(tmp_path):
    # 1 A into MID: a 70 ohm stage beside a 160 ohm load reads 48.7 ohm, 0.3043 A into the load
    stage, load = 70 + 5j, 160 - 11j
    node = 1 / (1 / stage + 1 / load)
    path = tmp_path / "input_stage_ac.dat"
    write_wrdata_file(path, "frequency", [FREQUENCY], [("v(mid)", np.array([node])),
                                                       ("i(vsense)", np.array([node / load]))])
    assert output_impedance(path) == pytest.approx(stage)

    write_wrdata_file(path, "frequency", [FREQUENCY, 7e9], [("v(mid)", np.array([node, node])),
                                                            ("i(vsense)", np.array([1, 1]))])
    with pytest.raises(DataError):
        output_impedance(path)


def test_a_deck_with_an_unfilled_field_is_refused():
    with pytest.raises(DataError):
        render("output_stage_tone.sp", "header.spice", "cells.spice", "")


def test_the_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert main([]) == 1
    assert main(["agreement"]) == 1
    assert main(["twotone"]) == 2


def test_the_core_twotone_deck_needs_every_field():
    with pytest.raises(DataError):
        render("core_twotone.sp", "header.spice", "cells.spice", "", LOW="5.9e+09", HIGH="6.1e+09", EMF="0.02")
    assert main(["sweeps"]) == 2
