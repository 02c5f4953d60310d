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
DEVICE = re.compile(r"^onoise(?:\.m|_r)\.xcore\.(x[^.]+)\.")


def statements(text):
    """SPICE statements with continuation lines joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", text)
    return [line.split() for line in joined.splitlines() if line.strip() and not line.startswith("*")]


def multiplicity(words):
    """How many devices one line stands for: its m, 1 without one."""
    found = [word.split("=", 1)[1] for word in words if word.lower().startswith("m=")]
    return int(float(found[-1])) if found else 1


def flat_transconductor(text, subckt="core"):
    """Instances of the input units and their degeneration strips in a flat (extracted) core,
    each with the number of devices that it stands for.

    A unit is a pfet whose gate is inp or inn and whose drain or source is top_p or top_n;
    a strip is a poly resistor on the other channel terminal of such a unit. A merged
    netlist carries a half's parallel units as one line with m, so they count by m.
    """
    devices = []
    inside = False
    for words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == subckt
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            model = next((word for word in words[1:] if word.startswith("sky130_fd_pr__")), "")
            nodes = [node.lower() for node in words[1:words.index(model)]] if model else []
            devices.append((keyword, model, nodes, multiplicity(words)))
    units, sources = {}, set()
    for name, model, nodes, count in devices:
        if "pfet" in model and len(nodes) == 4 and nodes[1] in ("inp", "inn"):
            channel = {nodes[0], nodes[2]}
            if channel & {"top_p", "top_n"}:
                units[name] = count
                sources |= channel - {"top_p", "top_n"}
    strips = {name: count for name, model, nodes, count in devices
              if "res_high_po" in model and set(nodes[:2]) & sources}
    return units, strips


def contributions(vectors, pattern, chosen):
    names = [name for name in vectors if pattern.match(name) and chosen(name)]
    return names, sum((vectors[name] ** 2 for name in names), np.zeros_like(vectors["frequency"]))


def main():
    vectors = common.waveforms("noise.raw")
    if any(HALVES.search(name) for name in vectors):
        def chosen(name):
            return bool(HALVES.search(name))
    else:
        # an extracted core is flat, so the halves are found by their connections
        units, strips = flat_transconductor((common.folder() / "cells.spice").read_text(errors="replace"))
        unit_count, strip_count = sum(units.values()), sum(strips.values())
        if unit_count != 20 or strip_count != 4:
            raise common.PostError(f"found {unit_count} input units and {strip_count} degeneration strips in the core, not 20 and 4")
        instances = set(units) | set(strips)

        def chosen(name):
            found = DEVICE.match(name)
            return bool(found) and found.group(1) in instances
    frequency = np.real(vectors["frequency"])
    gain = np.real(vectors["onoise_spectrum"]) / np.real(vectors["inoise_spectrum"])
    pfets, pfet_power = contributions(vectors, PFET, chosen)
    resistors, resistor_power = contributions(vectors, RESISTOR, chosen)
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
