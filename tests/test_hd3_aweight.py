import numpy as np
import pytest

from scripts.aweight import a_weight, integrate
from scripts.hd3 import hd3_dbc


def test_hd3_of_cubic():
    x = np.linspace(-0.25, 0.25, 17)
    a3 = 2.0
    amplitude = 0.125
    for sign in (1, -1):
        third = a3 * amplitude ** 2 / 4
        expected = 20 * np.log10(third / (1 + sign * 3 * third))
        assert hd3_dbc(x, x + sign * a3 * x ** 3, amplitude) == pytest.approx(expected, abs=0.05)
    assert hd3_dbc(x, x + a3 * x ** 3, amplitude) < hd3_dbc(x, x - a3 * x ** 3, amplitude)


def test_hd3_falls_12_db_at_half_amplitude():
    x = np.linspace(-0.25, 0.25, 17)
    a3, amplitude = 2.0, 0.0625
    third = a3 * amplitude ** 2 / 4
    expected = 20 * np.log10(third / (1 + 3 * third))
    assert hd3_dbc(x, x + a3 * x ** 3, amplitude) == pytest.approx(expected, abs=0.05)
    assert hd3_dbc(x, x + a3 * x ** 3, 2 * amplitude) == pytest.approx(expected + 12, abs=0.5)


def test_hd3_of_compressive_curve_with_gain_and_offset():
    # sin^3 = (3 sin - sin 3t) / 4, so x + a3 x^3 driven by A sin has a fundamental of
    # A (1 + 3 a3 A^2 / 4) and a third harmonic of -a3 A^3 / 4. Gain and offset cancel.
    x = np.linspace(-1, 1, 201)
    a3, amplitude = -0.3, 0.5
    expected = 20 * np.log10(abs(a3 * amplitude ** 2 / 4) / abs(1 + 3 * a3 * amplitude ** 2 / 4))
    assert hd3_dbc(x, 40 * (x + a3 * x ** 3) + 7, amplitude) == pytest.approx(expected, abs=0.1)


def test_hd3_ignores_even_order():
    x = np.linspace(-0.25, 0.25, 17)
    assert hd3_dbc(x, x + 3 * x ** 2, 0.125) < -150


def test_hd3_refuses_short_curve_and_nan():
    x = np.linspace(-0.1, 0.1, 17)
    with pytest.raises(ValueError):
        hd3_dbc(x, x, 0.125)
    y = x.copy()
    y[3] = np.nan
    with pytest.raises(ValueError):
        hd3_dbc(x, y, 0.05)


def test_a_weight_known_points():
    assert a_weight(1000.0) == pytest.approx(1.0, abs=0.002)
    assert 20 * np.log10(a_weight(100.0)) == pytest.approx(-19.1, abs=0.1)
    assert 20 * np.log10(a_weight(10000.0)) == pytest.approx(-2.5, abs=0.1)


def test_integrate_tone_at_1khz():
    f = np.linspace(10, 30000, 29991)
    density = np.where(np.abs(f - 1000) < 0.5, 1e-3, 0.0)
    unweighted = 1e-3 * np.sqrt(1.0)
    assert integrate(f, density) == pytest.approx(unweighted, rel=0.05)


def test_integrate_weights_amplitude_not_power():
    # A tone at 100 Hz is weighted by -19.1 dB in amplitude; weighting its power by the gain
    # itself would give -9.6 dB.
    f = np.linspace(10, 30000, 29991)
    low = integrate(f, np.where(np.abs(f - 100) <= 2, 1e-3, 0.0))
    reference = integrate(f, np.where(np.abs(f - 1000) <= 2, 1e-3, 0.0))
    assert 20 * np.log10(low / reference) == pytest.approx(-19.1, abs=0.2)


def test_integrate_white_noise_below_unweighted():
    f = np.geomspace(1, 1e5, 500)
    white = integrate(f, np.full(f.size, 1e-6))
    assert 1e-6 * np.sqrt(10e3) < white < 1e-6 * np.sqrt(19980)


def test_integrate_refuses_short_spectrum():
    with pytest.raises(ValueError):
        integrate([100, 1000], [1e-6, 1e-6])
    with pytest.raises(ValueError):
        integrate([1, 1e5], [1e-6, -1e-6])
