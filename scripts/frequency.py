"""Ring frequency from the differential crossings of its stages."""
import numpy as np

from . import phase_count

STEPS_PER_CYCLE = 16


def ring_frequency(time, pairs, start, stop, hysteresis=0.05):
    """Mean frequency between start and stop from the steps of every pair of one ring.

    The window is timed over whole cycles of 16 steps, from its first step to the step 16 times
    the whole number of cycles later. The steps within a cycle are not evenly spaced (a stage
    rises and falls at different speeds), so timing a part cycle would bias the figure by the
    spacing of the steps it leaves out. A window with less than one cycle of steps reads 0, as a
    ring that does not run.
    """
    time = np.asarray(time, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise phase_count.PhaseError(f"no samples between {start} and {stop}")
    steps = phase_count.step_times(time[window], [(np.asarray(p)[window], np.asarray(n)[window]) for p, n in pairs],
                                   hysteresis)
    cycles = (len(steps) - 1) // STEPS_PER_CYCLE
    if cycles < 1:
        return 0.0
    return cycles / (steps[STEPS_PER_CYCLE * cycles] - steps[0])
