#!/usr/bin/env python3
"""Transfer curve of the core: ring frequencies over DC input, HD3 at -6 dBFS, input-unit headroom
and the readout's closest transitions."""
import numpy as np

import common
from common import ROOT  # noqa: F401
from scripts import curve_figures, phase_count
from scripts.hd3 import hd3_dbc

START, LENGTH, COUNT, SETTLE = 3.5e-6, 1.3e-6, 13, 0.3e-6
FULL_SCALE = 0.25
BIAS_TOLERANCE = 2e-3


def main():
    common.check_gates()
    vectors = common.waveforms("curve.raw")
    inputs, outputs, rings, lost = [], [], [], 0
    vdd = float(vectors["v(vdd)"][-1])
    for start, stop in common.segments(START, LENGTH, COUNT, SETTLE):
        # every ring crossing must reach its level shifter's output, up to full scale
        for ring in ("p", "n"):
            pairs = common.ring_pairs(vectors, ring)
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

    margin, half, step = curve_figures.smallest_margin(unit_margins(vectors))
    print(f"unit margin is least on the {half} half at step {step}, {inputs[step] * 1e3:.1f} mV at the pins")
    print(f"unit_margin_step = {step}")
    print(f"unit_margin_mv = {margin * 1e3:.1f}")

    spacing, ring = curve_figures.closest_ring(readout_spacings(vectors, vdd))
    print(f"readout transitions come closest on ring {ring}")
    print(f"readout_min_spacing_ns = {spacing * 1e9:.2f}")


def unit_margins(vectors):
    """Margin of the input units of each half at each step, from the replica sweeps of the deck."""
    time = vectors["time"]
    margins = {"p": [], "n": []}
    for step, (start, stop) in enumerate(common.segments(START, LENGTH, COUNT, SETTLE)):
        replica = common.waveforms(f"replica_{step}.raw")
        inside = (time >= start) & (time <= stop)
        for half, gate in (("p", "inp"), ("n", "inn")):
            measured = {"v(unit_bulk)": curve_figures.time_mean(time, vectors["v(vdd)"], start, stop),
                        f"v(unit_{half}_gate)": curve_figures.time_mean(time, vectors[f"v({gate})"], start, stop),
                        f"v(unit_{half}_source)": curve_figures.time_mean(time, vectors[f"v(source_{half})"], start, stop)}
            curve_figures.check_bias(replica, measured, BIAS_TOLERANCE)
            top = vectors[f"v(top_{half})"]
            # The reference is the saturated current, on the line through the unit's currents at its mean top and at 0 V.
            margins[half].append(curve_figures.unit_margin(replica[f"v(unit_{half}_top)"], -replica[f"i(eunit_{half})"],
                                                           curve_figures.time_mean(time, top, start, stop), float(np.max(top[inside]))))
    return margins


def readout_spacings(vectors, vdd):
    """Closest spacing of consecutive level-shifter transitions of each ring, after the first settle."""
    windows = common.segments(START, LENGTH, COUNT, SETTLE)
    start, stop = windows[0][0], windows[-1][1]
    spacings = {}
    for ring in ("p", "n"):
        outputs = [vectors[f"v(t{ring}{k})"] for k in range(8)]
        times = curve_figures.transitions(vectors["time"], outputs, vdd / 2, start, stop, vdd / 10)
        spacings[ring] = curve_figures.closest_spacing(times)
    return spacings


if __name__ == "__main__":
    common.run(main)
