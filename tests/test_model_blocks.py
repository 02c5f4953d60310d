"""Tests of the model bench's measurements on signals with known answers."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_blocks  # noqa: E402
from channel import BenchError  # noqa: E402


def lagged_steps(frequencies, windows, tau, stop):
    """Step times of a ring whose frequency steps at each window start with lag tau, its 16
    steps a cycle unevenly spaced."""
    time = np.arange(0, stop, 0.1e-9)
    target = np.zeros_like(time)
    for (start, _), frequency in zip(windows, frequencies):
        target[time >= start] = frequency
    actual = np.empty_like(target)
    actual[0] = target[0]
    decay = np.exp(-0.1e-9 / tau)
    for k in range(1, time.size):
        actual[k] = target[k] + (actual[k - 1] - target[k]) * decay
    phase = np.concatenate([[0.0], np.cumsum(actual[1:] * 0.1e-9)])
    count = np.arange(16, int(16 * phase[-1]))
    uneven = 0.2 * np.sin(2 * np.pi * (count % 16) / 16 + 0.3)
    return np.interp((count + uneven) / 16, phase, time)


@pytest.mark.parametrize("frequencies", [(5e6, 6e6, 4e6), (6e6, 5e6, 7e6)])
def test_step_lag_of_a_known_first_order_ring(frequencies):
    windows = [(0.2e-6, 1.4e-6), (1.4e-6, 2.6e-6), (2.6e-6, 3.8e-6)]
    steps = lagged_steps(frequencies, windows, 16e-9, 3.8e-6)
    found, lags = model_blocks.step_lags(steps, windows, 0.3e-6)
    assert found == pytest.approx(frequencies, rel=1e-3)
    # rises and falls alike, a factor of 2 or a sign would show
    assert lags == pytest.approx([16e-9, 16e-9], abs=1e-9)


def test_step_lag_fails_on_a_stopped_ring():
    windows = [(0.2e-6, 1.4e-6), (1.4e-6, 2.6e-6)]
    with pytest.raises(BenchError):
        model_blocks.step_lags(np.arange(0.2e-6, 2.6e-6, 0.1e-6), windows, 0.3e-6)


def test_density_fit_recovers_its_terms():
    frequency = np.geomspace(10, 1e5, 41)
    density = 2e-15 + 7e-12 / frequency + 3e-10 / frequency ** 2
    assert model_blocks.fit_density(frequency, density) == pytest.approx([2e-15, 7e-12, 3e-10], rel=1e-6)


def test_density_fit_keeps_terms_positive():
    frequency = np.geomspace(10, 1e5, 41)
    white, flicker, bias = model_blocks.fit_density(frequency, 4e-15 + 0 * frequency)
    assert white == pytest.approx(4e-15, rel=1e-6)
    # the other terms vanish against white noise at 10 Hz
    assert 0 <= flicker / 10 < 1e-9 * white and 0 <= bias / 100 < 1e-9 * white


def test_thermal_density_of_a_resistor():
    # 1 kOhm at 300 K is 4.07 nV/rtHz
    assert np.sqrt(model_blocks.thermal_density(1e3, 300.0)) == pytest.approx(4.07e-9, rel=2e-3)
    with pytest.raises(BenchError):
        model_blocks.thermal_density(np.nan, 300.0)


FLAT_CORE = """.subckt core vdd inp inn ibias rst_n top_p top_n pp0 pn0 np0 nn0 vss
X0 top_p inp src_p vdd sky130_fd_pr__pfet_01v8_lvt w=11.5 l=2.2 m=10 mult=10
X1 top_n inn src_n vdd sky130_fd_pr__pfet_01v8_lvt w=11.5 l=2.2 m=10 mult=10
X2 vdd src_p vss sky130_fd_pr__res_high_po_1p41 l=42.4
X3 pp0 pn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.5 l=1.4
X4 top_p top_p vss vss sky130_fd_pr__nfet_01v8 w=10 l=10
X5 vcm vcm replica vdd sky130_fd_pr__pfet_01v8_lvt w=11.5 l=2.2
X6 vdd chain1 vss sky130_fd_pr__res_high_po_1p41 l=42.4
.ends
"""


def test_core_groups_by_connection(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_CORE)
    groups = model_blocks.core_groups(netlist)
    assert groups == {"transconductor": {"x0", "x1", "x2"}, "ring": {"x3", "x4"}, "bias": {"x5", "x6"}}
    assert model_blocks.block_of("onoise.m.xcore.x3.msky130_fd_pr__nfet_01v8_lvt", groups) == "ring"
    assert model_blocks.block_of("onoise_r.xcore.x2.x0.rbody", groups) == "transconductor"
    assert model_blocks.block_of("onoise.m.xcore.xring_p.x1.msky130_fd_pr__nfet_01v8_lvt", {}) == "ring"


def test_core_groups_fail_without_a_block(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(FLAT_CORE.replace("X3 pp0 pn0", "X3 a b").replace("X4 top_p top_p vss vss", "X4 a a b b"))
    with pytest.raises(BenchError):
        model_blocks.core_groups(netlist)
