#!/usr/bin/env python3
"""Transfer curve of the core: ring frequencies over DC input, HD3 at -6 dBFS."""
import numpy as np

import common
from common import ROOT  # noqa: F401
from scripts import phase_count
from scripts.hd3 import hd3_dbc

START, LENGTH, COUNT, SETTLE = 3.5e-6, 1.3e-6, 13, 0.3e-6
FULL_SCALE = 0.25


def main():
    common.check_gates()
    vectors = common.waveforms("curve.raw")
    inputs, outputs, rings, lost = [], [], [], 0
    vdd = float(vectors["v(vdd)"][-1])
    for start, stop in common.segments(START, LENGTH, COUNT, SETTLE):
        # every ring crossing must reach its level shifter's output, up to full scale
        for ring in ("p", "n"):
            pairs = [(vectors[f"v({ring}p{k})"], vectors[f"v({ring}n{k})"]) for k in range(8)]
            shifted = [vectors[f"v(t{ring}{k})"] - vdd / 2 for k in range(8)]
            lost += phase_count.unanswered(vectors["time"], pairs, shifted, start, stop - 100e-9)
        f_p, f_n = common.ring_frequencies(vectors, start, stop)
        if f_p <= 0 or f_n <= 0:
            raise common.PostError(f"a ring stopped at {start * 1e6:.2f} us")
        inputs.append(common.pin_difference(vectors, start, stop))
        outputs.append(f_n - f_p)
        rings.append((f_p, f_n))
    inputs, outputs = np.array(inputs), np.array(outputs)
    middle = COUNT // 2
    print(f"rest_p_mhz = {rings[middle][0] / 1e6:.4f}")
    print(f"rest_n_mhz = {rings[middle][1] / 1e6:.4f}")
    print(f"pin_span_mv = {(inputs[-1] - inputs[0]) * 1e3:.2f}")
    print(f"kvco_mhz_v = {np.polyfit(inputs, outputs, 1)[0] / 1e6:.4f}")
    print(f"swing_pct = {100 * (outputs[-1] - outputs[0]) / 2 / (rings[middle][0] + rings[middle][1]):.2f}")
    print(f"shifter_lost_crossings = {lost}")
    print(f"hd3_dbc = {hd3_dbc(inputs, outputs, FULL_SCALE / 2):.2f}")


if __name__ == "__main__":
    common.run(main)
