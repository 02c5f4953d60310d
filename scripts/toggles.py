"""Flip-flop output toggles that no clock edge explains, and clock edges with no toggle."""
import numpy as np

from . import phase_count


def _crossings(time, signal, threshold, both):
    """Interpolated threshold crossings and the index of the time step that holds each."""
    index = np.nonzero((signal[:-1] < threshold) & (signal[1:] >= threshold))[0]
    if both:
        index = np.sort(np.concatenate([index, np.nonzero((signal[:-1] >= threshold) & (signal[1:] < threshold))[0]]))
    a, b = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (threshold - a) / (b - a), index


def _checked(time, clock, output):
    time, clock, output = (np.asarray(vector, float) for vector in (time, clock, output))
    if not (time.size == clock.size == output.size) or time.size < 2:
        raise phase_count.PhaseError("time, clock and output must be equal and longer than one point")
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(output))):
        raise phase_count.PhaseError("clock or output holds a non-finite value")
    return time, clock, output


def spurious(time, clock, output, threshold, window=2e-9, after=0.0):
    """Times of output toggles after 'after' that follow no rising clock edge by at most window.

    Both edges of the output count as toggles. A toggle follows a clock edge that crossed in the
    same time step or an earlier one, because the order of two crossings inside one step is only
    the interpolation's. A toggle with no such edge within window is spurious.
    """
    time, clock, output = _checked(time, clock, output)
    edges, edge_steps = _crossings(time, clock, threshold, both=False)
    toggles, toggle_steps = _crossings(time, output, threshold, both=True)
    before = np.searchsorted(edge_steps, toggle_steps, side="right") - 1
    lag = np.where(before >= 0, toggles - edges[np.maximum(before, 0)], np.inf)
    return toggles[(toggles > after) & (lag > window)]


def missed(time, clock, output, threshold, window=2e-9, after=0.0):
    """Times of rising clock edges after 'after' that no output toggle follows within window.

    An edge less than window before the end of the record can't be answered in it and is left out.
    """
    time, clock, output = _checked(time, clock, output)
    edges, edge_steps = _crossings(time, clock, threshold, both=False)
    toggles, toggle_steps = _crossings(time, output, threshold, both=True)
    first = np.searchsorted(toggle_steps, edge_steps, side="left")
    lag = np.where(first < len(toggles), toggles[np.minimum(first, len(toggles) - 1)] - edges, np.inf)
    return edges[(edges > after) & (edges <= time[-1] - window) & (lag > window)]
