"""A-weighted SNDR of a dout record with one tone."""
import argparse
import sys
from pathlib import Path

import numpy as np

# run as a file, scripts/ is on the path in place of the package
if __package__:
    from .aweight import a_weight
else:
    from aweight import a_weight

BAND = (20.0, 20e3)
LOBE = 5


def blackman_harris(length):
    """Four-term Blackman-Harris, periodic, so a coherent tone falls exactly on one bin."""
    phase = 2 * np.pi * np.arange(length) / length
    return 0.35875 - 0.48829 * np.cos(phase) + 0.14128 * np.cos(2 * phase) - 0.01168 * np.cos(3 * phase)


def sndr_dba(record, tone, rate):
    """Signal over A-weighted noise and distortion in 20 Hz .. 20 kHz, in dB.

    We use the four-term Blackman-Harris window rather than Hann, because its sidelobes stay
    below -92 dB, so a tone that is not coherent leaks far less than the 66 dB target into the
    band. The tone is the LOBE bins either side of its nearest bin and the band excludes them and
    the LOBE bins above DC. The record must span one period of the band's low edge (rate / 20 Hz
    samples, 153600 at 3.072 MHz), so the bins are at most 20 Hz wide and the excluded lobes hold
    a small share of the band.
    """
    x = np.asarray(record, float)
    if x.ndim != 1 or not np.all(np.isfinite(x)):
        raise ValueError("the record must be one row of finite numbers")
    if x.size < rate / BAND[0]:
        raise ValueError(f"{x.size} samples is shorter than one period of {BAND[0]:g} Hz at {rate:g} Hz")
    if not BAND[0] <= tone <= BAND[1]:
        raise ValueError(f"tone {tone:g} Hz lies outside the band")

    # Remove the mean before the window, because a large offset would otherwise leak through the
    # sidelobes into the band.
    window = blackman_harris(x.size)
    spectrum = np.fft.rfft((x - x.mean()) * window)

    # one-sided power per bin, scaled so white noise of variance v gives 2 v / N in each bin
    power = 2 * np.abs(spectrum) ** 2 / (x.size * np.sum(window ** 2))
    frequency = np.arange(power.size) * rate / x.size

    center = int(round(tone * x.size / rate))
    if center - LOBE <= LOBE:
        raise ValueError(f"tone {tone:g} Hz is too close to DC for {x.size} samples")
    bins = np.arange(power.size)
    lobe = np.abs(bins - center) <= LOBE
    band = (frequency >= BAND[0]) & (frequency <= BAND[1]) & (bins > LOBE) & ~lobe

    signal = np.sum(power[lobe]) * a_weight(tone) ** 2
    noise = np.sum(power[band] * a_weight(frequency[band]) ** 2)
    if noise == 0:
        raise ValueError("the record holds no power in the band")
    return float(10 * np.log10(signal / noise))


def peak(sweep):
    """Largest SNDR of a sweep of (amplitude in dBFS, SNDR in dB) pairs, and its amplitude."""
    points = np.asarray(sweep, float).reshape(-1, 2)
    if points.size == 0 or not np.all(np.isfinite(points)):
        raise ValueError("the sweep must hold finite pairs")
    best = int(np.argmax(points[:, 1]))
    return float(points[best, 1]), float(points[best, 0])


def read_record(path):
    """One number a line, with '#' comment lines and blank lines skipped."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    values = []
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        try:
            values.append(float(text))
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number: {text!r}") from None
    record = np.array(values)
    if record.size == 0:
        raise ValueError(f"{path} holds no sample")
    if not np.all(np.isfinite(record)):
        raise ValueError(f"{path} holds a non-finite sample")
    return record


def main():
    parser = argparse.ArgumentParser(description="A-weighted SNDR of a dout record")
    parser.add_argument("record")
    parser.add_argument("--tone", type=float, default=1000.0, help="tone frequency in Hz")
    parser.add_argument("--rate", type=float, default=3.072e6, help="sample rate in Hz")
    arguments = parser.parse_args()
    try:
        value = sndr_dba(read_record(arguments.record), arguments.tone, arguments.rate)
    except ValueError as error:
        print(f"sndr: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"sndr_dba = {value:.2f}")


if __name__ == "__main__":
    main()
