import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import channel  # noqa: E402
from scripts.cic import cic2  # noqa: E402

EDGE = 40.69e-9
DELAY = 10e-9


def channel_log(rate_p, rate_n, lines=200, sign=1, comb=True):
    """A logic log of rings at steady rates, decoded exactly, with dout from the logic's CIC."""
    edges = np.arange(lines + 10) * EDGE
    steps = {ring: np.arange(1, int(edges[-1] * rate * 16) + 1) / (rate * 16) + 1e-12
             for ring, rate in (("p", rate_p), ("n", rate_n))}
    index = np.arange(5, 5 + lines)
    sample = edges[index - channel.LATENCY] - DELAY
    counts = {ring: np.searchsorted(steps[ring], sample) for ring in steps}
    advance = {ring: np.diff(counts[ring], prepend=counts[ring][0]) for ring in counts}
    valid = (np.arange(lines) >= 4).astype(int)
    frame = (np.arange(lines) % 8 == 3).astype(int)
    difference = sign * np.where(valid == 1, advance["n"] - advance["p"], 0)
    dout = np.zeros(lines)
    dout[1:] = cic2(difference[:-1], valid[:-1], frame[:-1])
    if not comb:
        dout[1:] = np.cumsum(np.where(frame[:-1] == 1, dout[1:], 0))
    log = np.column_stack([edges[index] * 1e9, advance["p"] * valid, advance["n"] * valid, valid, frame,
                           np.zeros(lines), np.full(lines, 8), dout, np.zeros(lines), np.zeros(lines)])
    rings = {ring: (steps[ring], DELAY) for ring in steps}
    return log, index, edges, rings


def test_exact_decode_agrees():
    error, mismatches = channel.output_check(*channel_log(4.1e6, 7.4e6))
    assert error == 0 and mismatches == 0


def test_swapped_sign_fails_the_bound():
    error, mismatches = channel.output_check(*channel_log(4.1e6, 7.4e6, sign=-1))
    assert error > channel.DOUT_BOUND and mismatches > 0


def test_dropped_comb_fails_the_bound():
    error, _ = channel.output_check(*channel_log(4.1e6, 7.4e6, comb=False))
    assert error > channel.DOUT_BOUND


def test_a_count_one_step_off_stays_within_the_bound():
    log, index, edges, rings = channel_log(5.8e6, 5.9e6)
    steps, delay = rings["n"]
    # one extra step from edge 100 on: the running n - p count is one LSB high after it
    rings["n"] = (np.sort(np.append(steps, edges[index[100] - channel.LATENCY] - delay - 1e-12)), delay)
    error, _ = channel.output_check(log, index, edges, rings)
    assert 0 < error <= channel.DOUT_BOUND


def test_a_skipped_edge_fails():
    log, index, edges, rings = channel_log(5.8e6, 5.9e6)
    keep = np.arange(len(index)) != 50
    with pytest.raises(channel.BenchError):
        channel.output_check(log[keep], index[keep], edges, rings)
