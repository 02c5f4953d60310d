"""Ring frequency from the differential crossings of its stages."""
import numpy as np

from . import phase_count

STEPS_PER_CYCLE = 16


def ring_frequency(time, pairs, start, stop, hysteresis=0.05):
    """Mean frequency between start and stop from the steps of every pair of one ring.

    Sixteen steps make a cycle, so a short window still times the ring well. A window with
    less than one cycle of steps reads 0, as a ring that does not run.
    """
    time = np.asarray(time, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise phase_count.PhaseError(f"no samples between {start} and {stop}")
    steps = phase_count.step_times(time[window], [(np.asarray(p)[window], np.asarray(n)[window]) for p, n in pairs],
                                   hysteresis)
    if len(steps) <= STEPS_PER_CYCLE:
        return 0.0
    return (len(steps) - 1) / (steps[-1] - steps[0]) / STEPS_PER_CYCLE
