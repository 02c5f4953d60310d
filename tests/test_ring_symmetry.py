import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
import numpy as np
import pytest

from scripts import phase_count, ring_symmetry

FREQUENCY_HZ = 5e6


def ring(short, long, stop=3e-6, points=300001):
    """Eight pairs whose steps alternate short and long, as fractions of a cycle.

    Pair k rises at the sum of the first k spacings and falls half a cycle later.
    """
    assert 4 * (short + long) == pytest.approx(0.5)
    delays = np.cumsum([0] + [short, long] * 3 + [short])
    time = np.linspace(0, stop, points)
    pairs = []
    for delay in delays:
        p = 0.3 * np.sin(2 * np.pi * (FREQUENCY_HZ * time - delay))
        pairs.append((p, -p))
    return time, pairs


def test_even_ring_spacing_and_spread():
    time, pairs = ring(1 / 16, 1 / 16)
    spacings = ring_symmetry.step_spacings(time, pairs, 0.2e-6, 2.8e-6)
    assert spacings.size % 16 == 0
    assert spacings == pytest.approx(1 / (16 * FREQUENCY_HZ), rel=1e-3)
    assert ring_symmetry.step_spread(spacings) == pytest.approx(1.0, abs=2e-3)


def test_uneven_ring_spread():
    time, pairs = ring(0.05, 0.075)
    spacings = ring_symmetry.step_spacings(time, pairs, 0.2e-6, 2.8e-6)
    assert spacings.min() == pytest.approx(0.05 / FREQUENCY_HZ, rel=2e-3)
    assert spacings.max() == pytest.approx(0.075 / FREQUENCY_HZ, rel=2e-3)
    assert ring_symmetry.step_spread(spacings) == pytest.approx(1.5, rel=3e-3)


def test_spread_takes_worst_in_either_order():
    spacings = [10.0] * 16
    rising = spacings[:14] + [7.0, 14.0]
    falling = [14.0] + spacings[:14] + [7.0]
    assert ring_symmetry.step_spread(rising) == pytest.approx(2.0)
    assert ring_symmetry.step_spread(falling) == pytest.approx(2.0)
    assert ring_symmetry.step_spread(rising[::-1]) == pytest.approx(2.0)


def test_stopped_ring_raises():
    time = np.linspace(0, 3e-6, 3001)
    pairs = [(np.full(time.size, 0.6), np.zeros(time.size))] * 8
    with pytest.raises(phase_count.PhaseError):
        ring_symmetry.step_spacings(time, pairs, 0.2e-6, 2.8e-6)


def test_part_cycle_raises():
    time, pairs = ring(1 / 16, 1 / 16)
    with pytest.raises(phase_count.PhaseError):
        ring_symmetry.step_spacings(time, pairs, 1.0e-6, 1.15e-6)


def test_empty_window_raises():
    time, pairs = ring(1 / 16, 1 / 16)
    with pytest.raises(phase_count.PhaseError):
        ring_symmetry.step_spacings(time, pairs, 4e-6, 5e-6)


@pytest.mark.parametrize("spacings", [[], [10.0] * 15, [10.0] * 15 + [np.nan], [10.0] * 15 + [0.0],
                                      [10.0] * 15 + [-1.0], np.ones((2, 16))])
def test_garbled_spacings_raise(spacings):
    with pytest.raises(phase_count.PhaseError):
        ring_symmetry.step_spread(spacings)


def test_garbled_waveform_raises():
    time, pairs = ring(1 / 16, 1 / 16)
    broken = pairs[3][0].copy()
    broken[1000] = np.nan
    pairs[3] = (broken, pairs[3][1])
    with pytest.raises(phase_count.PhaseError):
        ring_symmetry.step_spacings(time, pairs, 0.0, 2.8e-6)
