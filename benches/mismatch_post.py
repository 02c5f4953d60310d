#!/usr/bin/env python3
"""One mismatch sample: start, monotonicity and Kvco of the differential frequency f_n - f_p."""
import numpy as np

import common

START, LENGTH, COUNT, SETTLE = 3.0e-6, 0.8e-6, 9, 0.3e-6


def main():
    common.check_gates()
    vectors = common.waveforms("mismatch.raw")
    inputs, outputs, started = [], [], True
    for start, stop in common.segments(START, LENGTH, COUNT, SETTLE):
        f_p, f_n = common.ring_frequencies(vectors, start, stop)
        started &= f_p > 0 and f_n > 0
        inputs.append(common.pin_difference(vectors, start, stop))
        outputs.append(f_n - f_p)
    inputs, outputs = np.array(inputs), np.array(outputs)
    monotonic = started and bool(np.all(np.diff(outputs) > 0))
    print(f"all_started = {int(started)}")
    print(f"monotonic = {int(monotonic)}")
    print(f"kvco_mhz_v = {np.polyfit(inputs, outputs, 1)[0] / 1e6:.4f}")


if __name__ == "__main__":
    common.run(main)
