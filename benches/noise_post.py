#!/usr/bin/env python3
"""A-weighted input noise of the transconductor halves and their degeneration, from .noise."""
import re

import numpy as np

import common
from scripts.aweight import integrate

# the transconductor halves of the core, as instantiated in core.spice
HALVES = re.compile(r"\.xgm_[pn]\.")
PFET = re.compile(r"^onoise\.m\..*pfet_01v8\w*$")
RESISTOR = re.compile(r"^onoise_r\..*\.(rbody|rhead)$")


def contributions(vectors, pattern):
    names = [name for name in vectors if pattern.match(name) and HALVES.search(name)]
    return names, sum((vectors[name] ** 2 for name in names), np.zeros_like(vectors["frequency"]))


def main():
    vectors = common.waveforms("noise.raw")
    frequency = np.real(vectors["frequency"])
    gain = np.real(vectors["onoise_spectrum"]) / np.real(vectors["inoise_spectrum"])
    pfets, pfet_power = contributions(vectors, PFET)
    resistors, resistor_power = contributions(vectors, RESISTOR)
    if not pfets or not resistors:
        raise common.PostError(f"found {len(pfets)} pfet and {len(resistors)} resistor contributions of the transconductor")
    pfet_uv = integrate(frequency, np.sqrt(pfet_power) / gain) * 1e6
    resistor_uv = integrate(frequency, np.sqrt(resistor_power) / gain) * 1e6
    if resistor_uv <= 0:
        raise common.PostError("the degeneration resistors make no noise in .noise")
    total = integrate(frequency, np.sqrt(pfet_power + resistor_power) / gain) * 1e6
    print(f"noise_pfet_uv = {pfet_uv:.3f}")
    print(f"noise_resistor_uv = {resistor_uv:.3f}")
    print(f"noise_core_uv = {integrate(frequency, np.real(vectors['inoise_spectrum'])) * 1e6:.3f}")
    print(f"noise_aw_uv = {total:.3f}")


if __name__ == "__main__":
    common.run(main)
