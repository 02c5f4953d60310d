"""Frequency of a waveform from its crossings."""
import numpy as np

from . import phase_count


def frequency(time, signal, start, stop, level=None, hysteresis=0.05):
    """Mean frequency over whole cycles between start and stop, from rising crossings of level."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise phase_count.PhaseError(f"no samples between {start} and {stop}")
    level = np.mean(signal[window]) if level is None else level
    edges = [t for t in phase_count.crossings(time[window], signal[window] - level, hysteresis)]
    rising = [t for t in edges if np.interp(t + 1e-15, time, signal) > level]
    if len(rising) < 3:
        return 0.0
    return (len(rising) - 1) / (rising[-1] - rising[0])
