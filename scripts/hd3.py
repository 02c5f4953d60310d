"""HD3 of a static transfer curve for a sine input."""
import numpy as np


def hd3_dbc(inputs, outputs, amplitude, degree=5, points=64):
    """Third harmonic over the fundamental, in dBc, of outputs(inputs) driven by amplitude * sin.

    The curve is fitted by a polynomial over the measured points, which must span the amplitude.
    """
    x, y = np.asarray(inputs, float), np.asarray(outputs, float)
    if x.size != y.size or x.size < degree + 2:
        raise ValueError(f"{x.size} points for a fit of degree {degree}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("curve holds a non-finite value")
    if amplitude > np.max(x) * 1.0001 or -amplitude < np.min(x) * 1.0001:
        raise ValueError(f"amplitude {amplitude} lies outside the curve {np.min(x)} .. {np.max(x)}")
    scale = np.max(np.abs(x))
    fit = np.polynomial.Polynomial.fit(x / scale, y, degree)
    phase = 2 * np.pi * np.arange(points) / points
    spectrum = np.fft.rfft(fit(amplitude * np.sin(phase) / scale)) / points
    first, third = abs(spectrum[1]), abs(spectrum[3])
    if first == 0:
        raise ValueError("the curve has no gain")
    return 20 * np.log10(max(third, 1e-300) / first)
