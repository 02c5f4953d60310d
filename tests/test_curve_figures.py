import numpy as np
import pytest

from scripts import curve_figures
from scripts.curve_figures import FigureError

SOURCE, KNEE, FULL = 1.2, 0.05, 20e-6


def sweep(slope=0.02, step=1e-3):
    """A unit that saturates over KNEE volts and still gains slope per volt of source-drain voltage.

    Against its saturated line it has lost a share exp(-drop / KNEE) of its current, so 1% is lost
    at a top of SOURCE - KNEE ln 100 whatever the slope.
    """
    top = SOURCE - np.arange(0, 2.0 + step / 2, step)
    drop = SOURCE - top
    return top, FULL * (1 - np.exp(-drop / KNEE)) * (1 + slope * drop)


ONE_PERCENT = SOURCE - KNEE * np.log(100)


def test_loss_point_of_known_unit():
    top, current = sweep()
    assert curve_figures.loss_point(top, current, 0.70) == pytest.approx(ONE_PERCENT, abs=0.5e-3)
    assert curve_figures.loss_point(top[::-1], current[::-1], 0.70) == pytest.approx(ONE_PERCENT, abs=0.5e-3)
    two_percent = curve_figures.loss_point(top, current, 0.70, loss=0.02)
    assert two_percent == pytest.approx(SOURCE - KNEE * np.log(50), abs=0.5e-3)


def test_output_conductance_is_not_lost_headroom():
    for slope in (0.0, 0.05, 0.2):
        top, current = sweep(slope)
        for operating in (0.5, 0.7):
            assert curve_figures.loss_point(top, current, operating) == pytest.approx(ONE_PERCENT, abs=0.5e-3)


def test_unit_margin_and_its_sign():
    top, current = sweep()
    assert curve_figures.unit_margin(top, current, 0.70, 0.73) == pytest.approx(ONE_PERCENT - 0.73, abs=0.5e-3)
    losing = curve_figures.unit_margin(top, current, 0.70, ONE_PERCENT + 0.05)
    assert losing == pytest.approx(-0.05, abs=0.5e-3)


def test_unit_sweep_refusals():
    top, current = sweep()
    with pytest.raises(FigureError):
        curve_figures.loss_point(top, -current, 0.70)
    with pytest.raises(FigureError):
        curve_figures.loss_point(top, current, 1.5)
    with pytest.raises(FigureError):
        curve_figures.loss_point(top, current, 0.70, anchor=0.8)
    with pytest.raises(FigureError):
        curve_figures.loss_point(top[top > 0.2], current[top > 0.2], 0.70)
    with pytest.raises(FigureError):
        curve_figures.loss_point(top[top < 0.9], current[top < 0.9], 0.70)
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(FigureError):
        curve_figures.loss_point(top, garbled, 0.70)
    with pytest.raises(FigureError):
        curve_figures.loss_point(top, current[:-1], 0.70)
    with pytest.raises(FigureError):
        curve_figures.unit_margin(top, current, 0.70, 0.65)


def test_smallest_margin_either_half_and_step():
    assert curve_figures.smallest_margin({"p": [0.30, 0.20, 0.25], "n": [0.40, 0.35, 0.50]}) == (0.20, "p", 1)
    assert curve_figures.smallest_margin({"p": [0.40, 0.35, 0.50], "n": [0.30, 0.20, 0.25]}) == (0.20, "n", 1)
    assert curve_figures.smallest_margin({"p": [0.17, 0.30, 0.40], "n": [0.40, 0.30, 0.21]}) == (0.17, "p", 0)
    assert curve_figures.smallest_margin({"p": [0.21, 0.30, 0.40], "n": [0.40, 0.30, 0.17]}) == (0.17, "n", 2)
    assert curve_figures.smallest_margin({"p": [0.1, -0.02], "n": [0.05, 0.3]}) == (-0.02, "p", 1)


def test_smallest_margin_refusals():
    with pytest.raises(FigureError):
        curve_figures.smallest_margin({})
    with pytest.raises(FigureError):
        curve_figures.smallest_margin({"p": [], "n": []})
    with pytest.raises(FigureError):
        curve_figures.smallest_margin({"p": [0.2, np.nan], "n": [0.3, 0.3]})


def test_check_bias():
    replica = {"v(unit_bulk)": np.full(5, 1.5), "v(unit_p_source)": np.full(5, 1.201)}
    curve_figures.check_bias(replica, {"v(unit_bulk)": 1.5005, "v(unit_p_source)": 1.2002}, 2e-3)
    with pytest.raises(FigureError):
        curve_figures.check_bias(replica, {"v(unit_p_source)": 1.205}, 2e-3)
    with pytest.raises(FigureError):
        curve_figures.check_bias(replica, {"v(unit_p_gate)": 0.6}, 2e-3)
    with pytest.raises(FigureError):
        curve_figures.check_bias(replica, {}, 2e-3)


def test_time_mean_weights_the_steps():
    time = np.concatenate([np.linspace(0, 0.5, 101), np.linspace(0.6, 1.0, 3)])
    assert curve_figures.time_mean(time, time, 0, 1) == pytest.approx(0.5)
    assert curve_figures.time_mean(time, 2 * time, 0.6, 1.0) == pytest.approx(1.6)
    with pytest.raises(FigureError):
        curve_figures.time_mean(time, time, 2, 3)
    with pytest.raises(FigureError):
        curve_figures.time_mean(time, time[:-1], 0, 1)


def readout(falling_lag, period=160e-9, cycles=4, vdd=1.8, edge=1e-9, resolution=0.1e-9):
    """Eight readout outputs of one ring. Output k rises k/16 of a period in and falls half a period
    plus falling_lag after its rise."""
    time = np.arange(0, cycles * period, resolution)
    outputs = []
    for k in range(8):
        corner_times, corner_levels = [0.0], [0.0]
        for cycle in range(cycles):
            rise = cycle * period + k * period / 16 + 20e-9
            fall = rise + period / 2 + falling_lag
            corner_times += [rise - edge / 2, rise + edge / 2, fall - edge / 2, fall + edge / 2]
            corner_levels += [0.0, vdd, vdd, 0.0]
        outputs.append(np.interp(time, corner_times, corner_levels))
    return time, outputs


def test_closest_spacing_of_known_train():
    # Rises come 10 ns apart and falls 6 ns late, so a fall comes 4 ns before the next rise.
    time, outputs = readout(6e-9)
    times = curve_figures.transitions(time, outputs, 0.9, 0, time[-1], 0.18)
    # the last falls of outputs 6 and 7 lie past the end
    assert len(times) == 8 * 2 * 4 - 2
    assert curve_figures.closest_spacing(times) == pytest.approx(4e-9, abs=0.05e-9)

    # With falls 3 ns early, a fall comes 7 ns after a rise.
    time, outputs = readout(-3e-9)
    times = curve_figures.transitions(time, outputs, 0.9, 0, time[-1], 0.18)
    assert curve_figures.closest_spacing(times) == pytest.approx(7e-9, abs=0.05e-9)


def test_transitions_keep_the_window():
    time, outputs = readout(6e-9)
    times = curve_figures.transitions(time, outputs, 0.9, 200e-9, 400e-9, 0.18)
    assert times[0] >= 200e-9 and times[-1] <= 400e-9
    assert np.all(np.diff(times) >= 0)


def test_closest_ring_either_order():
    assert curve_figures.closest_ring({"p": 4.3e-9, "n": 6.1e-9}) == (4.3e-9, "p")
    assert curve_figures.closest_ring({"p": 6.1e-9, "n": 4.3e-9}) == (4.3e-9, "n")


def test_readout_refusals():
    time, outputs = readout(6e-9)
    stuck = list(outputs)
    stuck[5] = np.zeros_like(time)
    with pytest.raises(FigureError):
        curve_figures.transitions(time, stuck, 0.9, 0, time[-1], 0.18)
    garbled = list(outputs)
    garbled[2] = outputs[2].copy()
    garbled[2][300] = np.nan
    with pytest.raises(ValueError):
        curve_figures.transitions(time, garbled, 0.9, 0, time[-1], 0.18)
    with pytest.raises(FigureError):
        curve_figures.transitions(time, [], 0.9, 0, time[-1], 0.18)
    with pytest.raises(FigureError):
        curve_figures.closest_spacing([1e-6])
    with pytest.raises(FigureError):
        curve_figures.closest_spacing([1e-6, 3e-6, 2e-6])
    with pytest.raises(FigureError):
        curve_figures.closest_spacing([1e-6, np.nan])
    with pytest.raises(FigureError):
        curve_figures.closest_ring({})
    with pytest.raises(FigureError):
        curve_figures.closest_ring({"p": 4e-9, "n": np.nan})
