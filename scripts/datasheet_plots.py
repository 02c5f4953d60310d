#!/usr/bin/env python3
"""Datasheet plots from one run folder of the model bench: transfer curve, input noise density,
SNDR against amplitude and the output spectrum at -6 dBFS."""
import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_blocks  # noqa: E402

from scripts import rawfile, sndr  # noqa: E402
from scripts.aweight import a_weight  # noqa: E402

RATE = 3.072e6
TONE = 1000.0
SIZE = (5.0, 3.2)


def note(axes, text):
    axes.text(0.99, 0.01, text, transform=axes.transAxes, ha="right", va="bottom", fontsize=6, color="0.4")


def transfer_curve(run, out, label):
    text = (run / "curve" / "curve.log").read_text(errors="replace")
    vdd = float(rawfile.read(run / "curve" / "curve.raw")["v(vdd)"][-1])
    curve = model_blocks.curve_parameters(run / "curve", text, vdd)
    pins = curve["pins"] * 1e3
    figure, axes = plt.subplots(figsize=SIZE)
    for ring, style in (("p", "o-"), ("n", "s-")):
        axes.plot(pins, curve[ring]["frequencies"] / 1e6, style, markersize=3, label=f"ring {ring}")
    axes.set_xlabel("differential input at the pins (mV)")
    axes.set_ylabel("ring frequency (MHz)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    note(axes, label)
    figure.tight_layout()
    figure.savefig(out / "transfer_curve.png", dpi=110)


def noise_density(run, out, label, netlist, kelvin=300.15):
    groups = model_blocks.core_groups(netlist)
    ring = []
    for index, bias in enumerate(model_blocks.NOISE_BIASES):
        frequency, blocks = model_blocks.densities(rawfile.read(run / f"noise{index}" / "noise.raw"), groups)
        ring.append(blocks["ring"])
        if bias == 0.0:
            transconductor = blocks["transconductor"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, np.sqrt(transconductor) * 1e9, label="transconductor and degeneration")
    axes.loglog(frequency, np.sqrt(np.mean(ring, axis=0)) * 1e9, "--", label="rings (estimate)")
    impedance = [rawfile.read(run / "bias" / f"impedance_{side}.raw") for side in "pn"]
    resistance = np.real(impedance[0]["v(inp)"]) + np.real(impedance[1]["v(inn)"])
    axes.loglog(frequency, np.sqrt(model_blocks.thermal_density(resistance, kelvin)) * 1e9, ":",
                label="high-ohmic bias, 4 k T Re(Z)")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("noise at the pins (nV/rtHz)")
    axes.set_xlim(10, 1e5)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    note(axes, label)
    figure.tight_layout()
    figure.savefig(out / "noise_density.png", dpi=110)


def sndr_sweep(run, out, label):
    sweep = np.loadtxt(run / "sweep.csv", delimiter=",", ndmin=2)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(sweep[:, 0], sweep[:, 1], "o-", markersize=3)
    axes.axhline(66, color="0.5", linewidth=0.8, linestyle=":")
    axes.set_xlabel("1 kHz tone (dBFS)")
    axes.set_ylabel("SNDR, A-weighted (dB)")
    axes.grid(alpha=0.3)
    note(axes, label)
    figure.tight_layout()
    figure.savefig(out / "sndr_sweep.png", dpi=110)


def spectrum(run, out, label):
    record = sndr.read_record(run / "record_minus6dbfs.txt")
    window = sndr.blackman_harris(record.size)
    power = 2 * np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2 / (record.size * np.sum(window ** 2))
    frequency = np.fft.rfftfreq(record.size, 1 / RATE)
    tone = power[np.argmin(np.abs(frequency - TONE)) - 5:np.argmin(np.abs(frequency - TONE)) + 6].sum()
    figure, axes = plt.subplots(figsize=SIZE)
    shown = (frequency >= 20) & (frequency <= 40e3)
    axes.semilogx(frequency[shown], 10 * np.log10(power[shown] / tone + 1e-30), linewidth=0.6)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dB below the tone, per bin")
    axes.set_ylim(-160, 5)
    axes.grid(alpha=0.3, which="both")
    axes.set_title(f"-6 dBFS, {record.size} outputs, SNDR {sndr.sndr_dba(record, TONE, RATE):.1f} dB(A)", fontsize=8)
    note(axes, label)
    figure.tight_layout()
    figure.savefig(out / "spectrum_minus6dbfs.png", dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the model bench (signoff sim ... model)")
    parser.add_argument("out", type=Path)
    parser.add_argument("--label", required=True, help="the run, as the plots name it")
    arguments = parser.parse_args()
    run = arguments.run
    for needed in ("curve/curve.raw", "sweep.csv", "record_minus6dbfs.txt", "cells.spice"):
        if not (run / needed).exists():
            sys.exit(f"{run} has no {needed}")
    transfer_curve(run, arguments.out, arguments.label)
    noise_density(run, arguments.out, arguments.label, run / "cells.spice")
    sndr_sweep(run, arguments.out, arguments.label)
    spectrum(run, arguments.out, arguments.label)


if __name__ == "__main__":
    main()
