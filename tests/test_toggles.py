import numpy as np
import pytest

from scripts import phase_count, toggles


def square(time, edges, width):
    """1.8 V pulses of the given width starting at each edge, 0.1 ns ramps."""
    level = np.zeros_like(time)
    for edge in edges:
        level += np.clip((time - edge) / 0.1e-9, 0, 1) - np.clip((time - edge - width) / 0.1e-9, 0, 1)
    return 1.8 * level


def toggle(time, instants):
    """A flip-flop output that changes state at each instant."""
    return 1.8 * (np.searchsorted(np.asarray(instants), time, side="right") % 2)


TIME = np.arange(0, 200e-9, 0.05e-9)
CLOCK = square(TIME, [20e-9, 60e-9, 100e-9, 140e-9], 10e-9)


def test_toggles_after_each_edge_are_clean():
    output = toggle(TIME, [20.6e-9, 60.6e-9, 100.6e-9, 140.6e-9])
    assert toggles.spurious(TIME, CLOCK, output, 0.9).size == 0


def test_toggle_without_edge_and_late_toggle_are_found():
    output = toggle(TIME, [20.6e-9, 45e-9, 63.5e-9])
    found = toggles.spurious(TIME, CLOCK, output, 0.9)
    assert found == pytest.approx([45e-9, 63.5e-9], abs=0.1e-9)


def test_late_toggle_before_after_is_not_judged():
    output = toggle(TIME, [23.5e-9, 63.5e-9])
    found = toggles.spurious(TIME, CLOCK, output, 0.9, after=40e-9)
    assert found == pytest.approx([63.5e-9], abs=0.1e-9)


def test_toggle_just_before_its_edge_is_spurious():
    output = toggle(TIME, [19.7e-9])
    assert toggles.spurious(TIME, CLOCK, output, 0.9) == pytest.approx([19.7e-9], abs=0.1e-9)


def test_clock_and_output_swapped_disagree():
    output = toggle(TIME, [20.6e-9, 60.6e-9])
    assert toggles.spurious(TIME, output, CLOCK, 0.9).size > 0


def test_garbled_input_fails():
    with pytest.raises(phase_count.PhaseError):
        toggles.spurious(TIME, CLOCK[:-1], CLOCK, 0.9)
    broken = CLOCK.copy()
    broken[10] = np.nan
    with pytest.raises(phase_count.PhaseError):
        toggles.spurious(TIME, broken, CLOCK, 0.9)


def test_toggle_in_the_clock_edge_step_follows_it():
    time = np.array([0, 1, 2, 3, 4]) * 0.5e-9
    clock = np.array([0, 0, 1.8, 1.8, 1.8])
    output = np.array([0, 0.1, 1.8, 1.8, 1.8])
    assert toggles.spurious(time, clock, output, 0.9).size == 0


def test_clock_edge_without_toggle_is_missed():
    output = toggle(TIME, [20.6e-9, 100.6e-9, 140.6e-9])
    assert toggles.missed(TIME, CLOCK, output, 0.9) == pytest.approx([60e-9], abs=0.1e-9)
    assert toggles.missed(TIME, CLOCK, output, 0.9, after=70e-9).size == 0
    clean = toggle(TIME, [20.6e-9, 60.6e-9, 100.6e-9, 140.6e-9])
    assert toggles.missed(TIME, CLOCK, clean, 0.9).size == 0


def test_clock_edge_at_the_end_of_the_record_is_left_out():
    time = np.arange(0, 150e-9, 0.05e-9)
    clock = square(time, [20e-9, 60e-9, 100e-9, 149e-9], 10e-9)
    output = toggle(time, [20.6e-9, 60.6e-9, 100.6e-9])
    assert toggles.missed(time, clock, output, 0.9).size == 0
    # the same edge 3 ns before the end must be answered
    clock = square(time, [20e-9, 60e-9, 100e-9, 146e-9], 10e-9)
    assert toggles.missed(time, clock, output, 0.9) == pytest.approx([146e-9], abs=0.1e-9)
