"""Ring frequency from the differential crossings of its stages."""
import numpy as np

from . import phase_count

STEPS_PER_CYCLE = 16


def whole_cycles(time, pairs, start, stop, hysteresis=0.05):
    """Steps of one ring between start and stop, from its first step through the last whole
    cycle of 16; empty when the window holds less than one cycle."""
    time = np.asarray(time, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise phase_count.PhaseError(f"no samples between {start} and {stop}")
    steps = phase_count.step_times(time[window], [(np.asarray(p)[window], np.asarray(n)[window]) for p, n in pairs],
                                   hysteresis)
    cycles = (len(steps) - 1) // STEPS_PER_CYCLE
    return steps[:STEPS_PER_CYCLE * cycles + 1] if cycles >= 1 else steps[:0]


def ring_frequency(time, pairs, start, stop, hysteresis=0.05):
    """Mean frequency between start and stop from the steps of every pair of one ring.

    The window is timed over whole cycles of 16 steps. The steps within a cycle are not evenly
    spaced (a stage rises and falls at different speeds), so timing a part cycle would bias the
    figure by the spacing of the steps it leaves out. A window with less than one cycle of steps
    reads 0, as a ring that does not run.
    """
    steps = whole_cycles(time, pairs, start, stop, hysteresis)
    if steps.size == 0:
        return 0.0
    return (steps.size - 1) / STEPS_PER_CYCLE / (steps[-1] - steps[0])
