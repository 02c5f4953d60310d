import numpy as np
import pytest

from scripts import phase_count, slices


def log(times, advances_p, advances_n, valid=1):
    return np.array([[t, p, n, valid, 0, 0, 8, 0, 0, 0] for t, p, n in zip(times, advances_p, advances_n)])


TIMES = 3000 + 40.0 * np.arange(20)


def test_identical_runs_agree():
    first = log(TIMES, [4] * 20, [3] * 20)
    assert slices.compare_words(first, first.copy(), 2900) == (20, 0, 0, 0.0)


def test_one_changed_advance_and_a_shifted_edge():
    first = log(TIMES, [4] * 20, [3] * 20)
    second = log(TIMES + 0.5, [4] * 19 + [20], [3] * 20)
    assert slices.compare_words(first, second, 2900) == (20, 1, 16, 0.5)
    assert slices.compare_words(second, first, 2900) == (20, 1, 16, 0.5)


def test_step_moved_to_the_next_edge_keeps_the_running_count():
    first = log(TIMES, [4] * 20, [3] * 20)
    second = log(TIMES, [4] * 10 + [5, 3] + [4] * 8, [3] * 20)
    assert slices.compare_words(first, second, 2900)[1:3] == (2, 1)


def test_missing_edge_counts():
    first = log(TIMES, [4] * 20, [3] * 20)
    assert slices.compare_words(first, first[:-1], 2900)[1] >= 1


def test_frequency_difference_both_orders():
    a = "ring_p_plus_mhz = 4.0\nring_n_plus_mhz = 8.0\n"
    b = "ring_p_plus_mhz = 4.2\nring_n_plus_mhz = 8.0\n"
    assert slices.frequency_difference(a, b) == pytest.approx(0.2 / 4.2)
    assert slices.frequency_difference(b, a) == pytest.approx(0.05)


def test_garbled_inputs_fail():
    with pytest.raises(phase_count.PhaseError):
        slices.compare_words(np.zeros((3, 2)), np.zeros((3, 2)), 0)
    with pytest.raises(phase_count.PhaseError):
        slices.compare_words(log(TIMES, [4] * 20, [3] * 20, valid=0), log(TIMES, [4] * 20, [3] * 20), 2900)
    with pytest.raises(phase_count.PhaseError):
        slices.frequency_difference("nothing here", "ring_p_plus_mhz = 4.0")
