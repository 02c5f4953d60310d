import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from channel import BenchError, mean_difference, strobe_codes  # noqa: E402


def ramp(offset, noise_seed=None):
    codes = {k: 8.0 * k - 100 + offset for k in range(40)}
    if noise_seed is not None:
        rounding = np.random.default_rng(noise_seed).integers(-2, 3, 40)
        codes = {k: value + rounding[k] for k, value in codes.items()}
    return codes


@pytest.mark.parametrize("offset", [2.0, -3.5])
def test_known_offset_on_a_ramp_in_either_sign(offset):
    assert mean_difference(ramp(offset), ramp(0.0), range(10, 26)) == pytest.approx(offset)
    assert mean_difference(ramp(0.0), ramp(offset), range(10, 26)) == pytest.approx(-offset)


def test_a_shift_of_one_period_reads_a_whole_step():
    shifted = {k + 1: value for k, value in ramp(0.0).items()}
    assert mean_difference(ramp(0.0), shifted, range(10, 26)) == pytest.approx(8.0)


def test_missing_outputs_fail():
    partial = {k: v for k, v in ramp(0.0).items() if k != 17}
    with pytest.raises(BenchError):
        mean_difference(ramp(0.0), partial, range(10, 26))
    with pytest.raises(BenchError):
        mean_difference(ramp(0.0), ramp(0.0), range(0))


def test_strobe_codes_by_master_period():
    period = 1 / 3.072e6
    origin = 1.2e-6
    rows = []
    for k in range(4):
        for edge in range(8):
            time = origin + k * period + (edge + 0.5) * period / 8
            rows.append([time * 1e9, 0, 0, 1, int(edge == 1), 0, 8, 10 * k + edge, 0, 0])
    codes = strobe_codes(np.array(rows), origin)
    # the strobe line follows the marker, and its dout is read at the next rising mclk
    assert codes == {1: 2, 2: 12, 3: 22, 4: 32}
