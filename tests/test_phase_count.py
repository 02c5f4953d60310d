import numpy as np
import pytest

from scripts import phase_count
from scripts.frequency import ring_frequency


def ring(frequency_hz, stop=2e-6, points=200001):
    """Eight differential pairs of an ideal ring, stage k delayed by k/16 of a cycle."""
    time = np.linspace(0, stop, points)
    pairs = []
    for stage in range(8):
        p = np.sin(2 * np.pi * frequency_hz * time - np.pi * stage / 8)
        pairs.append((0.9 * p, -0.9 * p))
    return time, pairs


def test_sixteen_steps_per_cycle():
    time, pairs = ring(6e6)
    steps = phase_count.step_times(time, pairs)
    assert len(steps) == pytest.approx(16 * 6e6 * 2e-6, abs=2)


def test_count_at_known_instants():
    steps = np.array([1.0, 2.0, 3.0])
    assert list(phase_count.count_at(steps, [0.5, 2.0, 2.5, 9.0])) == [0, 1, 2, 3]


def test_wobble_inside_band_counts_nothing():
    time = np.linspace(0, 1, 11)
    signal = np.array([-1, -1, 0.01, -0.01, 0.02, -0.02, 1, 1, 1, -1, -1])
    assert len(phase_count.crossings(time, signal, 0.05)) == 2


def test_compare_exact_and_slip():
    counts = np.arange(0, 400, 4)
    advance = np.diff(counts, prepend=0)
    assert phase_count.compare(advance, counts) == (0.0, 0)
    slipped = advance.copy()
    slipped[80] -= 16
    largest, slips = phase_count.compare(slipped, counts)
    assert slips == 1 and largest == 16


def test_compare_sign_of_error_does_not_matter():
    counts = np.arange(0, 400, 4)
    advance = np.diff(counts, prepend=0)
    low, high = advance.copy(), advance.copy()
    low[60] -= 2
    high[60] += 2
    high[61] -= 2
    assert phase_count.compare(low, counts)[0] == 2
    assert phase_count.compare(high, counts)[0] == 2


def test_compare_refuses_unequal_lengths():
    with pytest.raises(phase_count.PhaseError):
        phase_count.compare([1, 2, 3], [1, 2])


def test_crossings_refuse_garbled_signal():
    with pytest.raises(phase_count.PhaseError):
        phase_count.crossings([0, 1, 2], [0, np.nan, 1], 0.1)


def test_rising_edges():
    time = np.linspace(0, 1e-6, 10001)
    clock = np.where(np.sin(2 * np.pi * 5e6 * time) > 0, 1.8, 0.0)
    edges = phase_count.rising_edges(time, clock, 0.9)
    assert len(edges) == 5
    assert np.diff(edges) == pytest.approx(200e-9, rel=1e-3)


def test_ring_frequency_of_ideal_ring():
    time, pairs = ring(6e6)
    assert ring_frequency(time, pairs, 0.2e-6, 1.8e-6) == pytest.approx(6e6, rel=1e-3)
    time, pairs = ring(3e6)
    assert ring_frequency(time, pairs, 0.2e-6, 1.8e-6) == pytest.approx(3e6, rel=1e-3)


def test_ring_frequency_in_a_short_window():
    time, pairs = ring(3e6)
    assert ring_frequency(time, pairs, 1.0e-6, 1.7e-6) == pytest.approx(3e6, rel=2e-2)


def uneven_ring(frequency_hz, stop=2e-6, points=400001):
    """Eight pairs whose steps are unevenly spaced in each cycle: every stage's rising crossing
    comes 3% of a cycle early, so the two steps of one pair are 47% and 53% of a cycle apart."""
    time = np.linspace(0, stop, points)
    pairs = []
    for stage in range(8):
        phase = 2 * np.pi * frequency_hz * time - np.pi * stage / 8
        p = np.sin(phase) + 0.094
        pairs.append((p, -p))
    return time, pairs


def test_ring_frequency_over_whole_cycles_of_an_uneven_ring():
    time, pairs = uneven_ring(5e6)
    # windows of 3.3, 3.5 and 3.9 cycles: a part cycle of uneven steps biases a step-based
    # figure by up to about 1%, whole cycles read the frequency itself
    for stop in (0.96e-6, 1.0e-6, 1.08e-6):
        assert ring_frequency(time, pairs, 0.3e-6, stop) == pytest.approx(5e6, rel=1e-3)


def test_ring_frequency_of_stopped_ring_is_zero():
    time = np.linspace(0, 1e-6, 1001)
    flat = [(np.full(time.size, 0.7), np.full(time.size, 0.1))] * 8
    assert ring_frequency(time, flat, 0, 1e-6) == 0.0


def test_ring_frequency_refuses_empty_window():
    time, pairs = ring(6e6)
    with pytest.raises(phase_count.PhaseError):
        ring_frequency(time, pairs, 5e-6, 6e-6)


def test_readout_delay_of_shifted_copy():
    time, pairs = ring(6e6)
    shift = 7e-9
    outputs = [np.interp(time - shift, time, p - n) for p, n in pairs]
    assert np.median(phase_count.readout_delays(time, pairs, outputs)) == pytest.approx(shift, abs=0.1e-9)
    early = [np.interp(time + shift, time, p - n) for p, n in pairs]
    assert np.median(phase_count.readout_delays(time, pairs, early)) > 20e-9


def test_readout_delays_keep_rise_and_fall_apart():
    time, pairs = ring(6e6)
    rising, falling = 12e-9, 18e-9
    outputs = []
    for p, n in pairs:
        # the output rises 12 ns and falls 18 ns after the ring crosses
        late_rise = np.interp(time - rising, time, p - n) > 0
        late_fall = np.interp(time - falling, time, p - n) > 0
        outputs.append(np.where(late_rise | late_fall, 0.9, -0.9))
    delays = phase_count.readout_delays(time, pairs, outputs)
    assert delays.min() == pytest.approx(rising, abs=0.2e-9)
    assert delays.max() == pytest.approx(falling, abs=0.2e-9)
    assert np.median(delays) == pytest.approx(15e-9, abs=3.1e-9)


def test_readout_delay_refuses_silent_output():
    time, pairs = ring(6e6)
    flat = [np.full(time.size, -0.9)] * 8
    with pytest.raises(phase_count.PhaseError):
        phase_count.readout_delays(time, pairs, flat)


def shifted_outputs(time, pairs, delay, keep=lambda stage, time: True):
    """Readout of each pair: the sign of its difference, delayed, with the threshold taken off."""
    outputs = []
    for stage, (p, n) in enumerate(pairs):
        level = np.interp(time - delay, time, np.where(np.asarray(p) - np.asarray(n) > 0, 0.9, -0.9))
        outputs.append(np.where(keep(stage, time), level, -0.9))
    return outputs


def test_unanswered_counts_nothing_for_a_working_readout():
    time, pairs = ring(6e6)
    outputs = shifted_outputs(time, pairs, 10e-9)
    assert phase_count.unanswered(time, pairs, outputs, 0.2e-6, 1.8e-6) == 0


def test_unanswered_counts_a_stopped_output():
    time, pairs = ring(6e6)
    outputs = shifted_outputs(time, pairs, 10e-9, keep=lambda stage, time: stage != 3)
    # 1.6 us at 6 MHz: 9.6 cycles, two crossings a cycle, all lost on stage 3
    assert phase_count.unanswered(time, pairs, outputs, 0.2e-6, 1.8e-6) == pytest.approx(19, abs=1)


def test_unanswered_counts_an_output_that_stops_late():
    time, pairs = ring(6e6)
    outputs = shifted_outputs(time, pairs, 10e-9, keep=lambda stage, time: (stage != 5) | (time < 1.0e-6))
    lost = phase_count.unanswered(time, pairs, outputs, 0.2e-6, 1.8e-6)
    assert lost == pytest.approx(0.8e-6 * 6e6 * 2, abs=1)


def test_unanswered_refuses_a_late_readout():
    time, pairs = ring(6e6)
    outputs = shifted_outputs(time, pairs, 10e-9)
    # every crossing of the eight pairs, about 19 each, is answered 10 ns late, past a 5 ns limit
    assert phase_count.unanswered(time, pairs, outputs, 0.2e-6, 1.8e-6, longest=5e-9) == pytest.approx(154, abs=8)


def test_unanswered_needs_an_output_per_pair_and_a_crossing():
    time, pairs = ring(6e6)
    with pytest.raises(phase_count.PhaseError):
        phase_count.unanswered(time, pairs, shifted_outputs(time, pairs, 10e-9)[:7], 0.2e-6, 1.8e-6)
    with pytest.raises(phase_count.PhaseError):
        phase_count.unanswered(time, pairs, shifted_outputs(time, pairs, 10e-9), 5e-6, 6e-6)
