import numpy as np
import pytest

from scripts.cic import CicError, cic2

EDGES = 48
FRAMES = (np.arange(EDGES) % 8 == 0).astype(int)


def test_constant_difference_by_hand():
    # D = 1 on every edge: after edge e the first integrator holds e + 1 and the second e (e + 1) / 2.
    # Frame edges 0, 8, 16, 24 sample the second as 0, 28, 120, 276, so the first differentiator
    # gives 0, 28, 92, 156 and dout, one frame later, 0, 0, 28, 64, then 64 = 8 x 8 x D.
    dout = cic2(np.ones(EDGES, int), np.ones(EDGES, int), FRAMES)
    assert list(dout[[0, 7, 8, 15, 16, 23, 24, 31, 32, 40]]) == [0, 0, 0, 0, 28, 28, 64, 64, 64, 64]


def test_sign_follows_the_difference():
    dout = cic2(-2 * np.ones(EDGES, int), np.ones(EDGES, int), FRAMES)
    assert list(dout[[16, 24, 40]]) == [-56, -128, -128]


def test_invalid_edges_add_nothing():
    valid = np.ones(EDGES, int)
    valid[:8] = 0
    late = cic2(np.ones(EDGES, int), valid, FRAMES)
    # the integrators start eight edges later, one frame behind the first test
    assert list(late[[16, 24, 32, 40]]) == [0, 28, 64, 64]


def test_a_step_settles_in_two_frames():
    # D steps from 1 to 3 at edge 24. The frame of edges 24 to 31 sums 8 x 24 + 3 x 28 = 276 in
    # the first integrator against 156 for edges 16 to 23, so dout reads 120 at edge 40 and 192
    # from edge 48 on.
    edges = np.arange(64)
    dout = cic2(np.where(edges < 24, 1, 3), np.ones(edges.size, int), (edges % 8 == 0).astype(int))
    assert list(dout[[24, 32, 40, 48, 56]]) == [64, 64, 120, 192, 192]


def test_words_wrap_at_sixteen_bits():
    difference = np.full(8 * 1100, 31)
    frames = (np.arange(difference.size) % 8 == 0).astype(int)
    dout = cic2(difference, np.ones(difference.size, int), frames)
    # the integrators wrap many times, the output does not
    assert dout[-1] == 31 * 64


@pytest.mark.parametrize("arguments", [
    ([1, 2], [1, 1, 1], [0, 1, 0]),
    ([], [], []),
    ([1, 2], [1, 2], [0, 1]),
    ([1.5, 2], [1, 1], [0, 1]),
])
def test_garbled_input_fails(arguments):
    with pytest.raises(CicError):
        cic2(*arguments)
