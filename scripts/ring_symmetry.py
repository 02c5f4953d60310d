"""Evenness of a ring's sixteen steps."""
import numpy as np

from . import phase_count
from .frequency import STEPS_PER_CYCLE, whole_cycles


def step_spacings(time, pairs, start, stop, hysteresis=0.05):
    """Times between consecutive steps of one ring between start and stop, over whole cycles.

    A window with less than one whole cycle of steps raises: the ring has no spacing to judge.
    """
    steps = whole_cycles(time, pairs, start, stop, hysteresis)
    if steps.size == 0:
        raise phase_count.PhaseError(f"less than one cycle of steps between {start} and {stop}")
    return np.diff(steps)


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
