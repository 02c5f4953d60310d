import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from scripts.aweight import a_weight
from scripts.sndr import peak, read_record, sndr_dba

RATE = 3.072e6
LENGTH = 1572864
FULL_SCALE = 200.0


def tone(frequency, amplitude, harmonics=(), variance=0.0, seed=1, length=LENGTH):
    """Sine of amplitude in codes, harmonics as (order, dBc) pairs, plus white noise."""
    time = np.arange(length) / RATE
    record = amplitude * np.sin(2 * np.pi * frequency * time)
    for order, dbc in harmonics:
        record += amplitude * 10 ** (dbc / 20) * np.sin(2 * np.pi * order * frequency * time)
    return record + np.random.default_rng(seed).normal(0, np.sqrt(variance), length)


def weighted_share():
    """(2 / fs) times the integral of |A|^2 over the band, so white noise of variance v gives v times this."""
    grid = np.linspace(20, 20e3, 200001)
    return 2 / RATE * np.trapezoid(a_weight(grid) ** 2, grid)


def expected_db(frequency, amplitude, harmonics=(), variance=0.0):
    signal = amplitude ** 2 / 2 * a_weight(frequency) ** 2
    distortion = sum(signal * 10 ** (dbc / 10) * (a_weight(order * frequency) / a_weight(frequency)) ** 2
                     for order, dbc in harmonics)
    return 10 * np.log10(signal / (distortion + variance * weighted_share()))


# 1 kHz falls on a bin, 1003.7 Hz does not
@pytest.mark.parametrize("frequency", [1000.0, 1003.7])
def test_tone_hd3_and_noise(frequency):
    amplitude = FULL_SCALE * 10 ** (-6 / 20)
    harmonics = [(3, -70.0)]
    record = np.round(tone(frequency, amplitude, harmonics, variance=0.3))

    # rounding to codes adds 1/12 code^2 of white noise
    expected = expected_db(frequency, amplitude, harmonics, variance=0.3 + 1 / 12)
    assert 60 < expected < 65
    assert sndr_dba(record, frequency, RATE) == pytest.approx(expected, abs=0.3)


def test_tone_and_hd3_only():
    amplitude = FULL_SCALE * 10 ** (-6 / 20)
    measured = sndr_dba(tone(1000.0, amplitude, [(3, -70.0)]), 1000.0, RATE)
    assert measured == pytest.approx(70 - 20 * np.log10(a_weight(3000.0)), abs=0.02)


def test_noise_only_reads_low():
    # An amplitude sweep must reach tones below the noise, so the script reports the low value
    # rather than refusing.
    assert sndr_dba(tone(1000.0, 0.0, variance=1.0), 1000.0, RATE) < -10


def test_harmonics_weighted_at_their_own_frequency():
    # At 5 kHz the harmonics see -2.5 dB (10 kHz) and -6.0 dB (15 kHz), while A(2 kHz) and
    # A(3 kHz) are within 0.03 dB of each other, which would hide a swap.
    amplitude = FULL_SCALE / 2
    results = []
    for harmonics in ([(2, -60.0), (3, -80.0)], [(2, -80.0), (3, -60.0)]):
        measured = sndr_dba(tone(5000.0, amplitude, harmonics), 5000.0, RATE)
        assert measured == pytest.approx(expected_db(5000.0, amplitude, harmonics), abs=0.05)
        results.append(measured)
    assert results[1] - results[0] == pytest.approx(3.4, abs=0.2)


def test_peak_first_and_last():
    assert peak([(-20, 58.0), (-10, 55.0), (-6, 50.0)]) == (58.0, -20.0)
    assert peak([(-20, 48.0), (-10, 55.0), (-6, 61.5)]) == (61.5, -6.0)
    with pytest.raises(ValueError):
        peak([])
    with pytest.raises(ValueError):
        peak([(-6, np.nan)])


def test_short_record_and_tone_outside_band():
    record = tone(1000.0, 100.0, variance=1.0)
    with pytest.raises(ValueError):
        sndr_dba(record[:100000], 1000.0, RATE)
    with pytest.raises(ValueError):
        sndr_dba(record, 25e3, RATE)
    with pytest.raises(ValueError):
        sndr_dba(np.zeros(LENGTH), 1000.0, RATE)


def test_reader_refuses_bad_files(tmp_path):
    with pytest.raises(ValueError):
        read_record(tmp_path / "missing.txt")
    cases = {"empty.txt": "# dout\n\n", "garbled.txt": "12\n1 3\n", "nan.txt": "12\nnan\n"}
    for name, text in cases.items():
        (tmp_path / name).write_text(text)
        with pytest.raises(ValueError):
            read_record(tmp_path / name)


def test_reader_and_command_line(tmp_path):
    amplitude = FULL_SCALE * 10 ** (-6 / 20)
    record = np.round(tone(1000.0, amplitude, [(3, -70.0)], variance=0.3, length=196608)).astype(int)
    path = tmp_path / "dout.txt"
    path.write_text("# dout at 3.072 MHz\n" + "\n".join(map(str, record)) + "\n")
    assert np.array_equal(read_record(path), record)

    script = Path(__file__).resolve().parents[1] / "scripts" / "sndr.py"
    result = subprocess.run([sys.executable, str(script), str(path), "--tone", "1000", "--rate", "3.072e6"],
                            capture_output=True, text=True, check=True)
    assert result.stdout.strip() == f"sndr_dba = {sndr_dba(record, 1000.0, RATE):.2f}"
