"""A-weighted integration of a noise density."""
import numpy as np


def a_weight(frequency):
    """A-weighting as a linear gain, 1 at 1 kHz (IEC 61672-1)."""
    f2 = np.asarray(frequency, float) ** 2
    ra = (12194.0 ** 2 * f2 ** 2) / ((f2 + 20.6 ** 2) * np.sqrt((f2 + 107.7 ** 2) * (f2 + 737.9 ** 2)) * (f2 + 12194.0 ** 2))
    return ra * 10 ** (2.0 / 20)


def integrate(frequency, density, low=20.0, high=20e3):
    """A-weighted rms over low..high of a density in units per root hertz (trapezoids on the given points)."""
    f, d = np.asarray(frequency, float), np.asarray(density, float)
    if f.size != d.size or f.size < 2:
        raise ValueError("frequency and density must be equal and longer than one point")
    if not (np.all(np.isfinite(d)) and np.all(d >= 0)):
        raise ValueError("density must be finite and not negative")
    if f[0] > low or f[-1] < high or np.any(np.diff(f) <= 0):
        raise ValueError(f"the spectrum must rise through {low} .. {high} Hz")
    grid = np.geomspace(low, high, 4000)
    power = np.interp(np.log(grid), np.log(f), d ** 2) * a_weight(grid) ** 2
    return float(np.sqrt(np.trapezoid(power, grid)))
