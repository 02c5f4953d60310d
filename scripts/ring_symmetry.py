"""Evenness of a ring's sixteen steps."""
import numpy as np

from . import phase_count

STEPS_PER_CYCLE = 16


def step_spacings(time, pairs, start, stop, hysteresis=0.05):
    """Times between consecutive steps of one ring between start and stop, over whole cycles.

    A window with less than one whole cycle of steps raises: the ring has no spacing to judge.
    """
    time = np.asarray(time, float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 4:
        raise phase_count.PhaseError(f"no samples between {start} and {stop}")
    steps = phase_count.step_times(time[window], [(np.asarray(p)[window], np.asarray(n)[window]) for p, n in pairs],
                                   hysteresis)
    cycles = (len(steps) - 1) // STEPS_PER_CYCLE
    if cycles < 1:
        raise phase_count.PhaseError(f"{len(steps)} steps between {start} and {stop}, less than one cycle")
    return np.diff(steps[:STEPS_PER_CYCLE * cycles + 1])


def step_spread(spacings):
    """Longest step spacing over the shortest; 1 for a ring whose p and n sides switch alike."""
    spacings = np.asarray(spacings, float)
    if spacings.ndim != 1 or spacings.size < STEPS_PER_CYCLE:
        raise phase_count.PhaseError(f"{spacings.size} step spacings, less than one cycle")
    if not np.all(np.isfinite(spacings)):
        raise phase_count.PhaseError("a step spacing is not finite")
    if spacings.min() <= 0:
        raise phase_count.PhaseError(f"a step spacing of {spacings.min():.3g} s")
    return float(spacings.max() / spacings.min())
