#!/usr/bin/env python3
"""Code hold: the delay-line code chosen at 1.8 V, 27 C, kept over the supply and temperature extremes."""
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel  # noqa: E402
from channel import PERIOD, BenchError  # noqa: E402

from scripts import phase_count, rawfile  # noqa: E402

SELECTION = (1.8, 27)
EXTREMES = [(1.5, -20), (1.5, 85), (1.98, -20), (1.98, 85)]


def header_at(conditions, vdd, temp, name):
    """The corner's models with another supply and temperature."""
    text = Path(conditions["header"]).read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", text)
    text, supplies = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", text)
    if temps != 1 or supplies != 1:
        raise BenchError("the corner's header has no single .temp and .param vdd to move")
    path = conditions["dir"] / name
    path.write_text(text)
    return dict(conditions, vdd=vdd, header=str(path))


def edges_per_period(folder, code, vdd):
    vectors = channel.search_raw(folder, code)
    time, clock, master = vectors["time"], vectors["v(clk_ss)"], vectors["v(mclk)"]
    starts = phase_count.rising_edges(time, master, vdd / 2)
    rising = phase_count.rising_edges(time, clock, vdd / 2)
    falling = phase_count.rising_edges(time, -clock, -vdd / 2)
    counts = [int(np.count_nonzero((rising >= a + 1e-9) & (rising < b + 1e-9))) for a, b in zip(starts[2:-1], starts[3:])]
    if len(counts) < 3:
        raise BenchError("fewer than three whole master periods of clk_ss")
    settled = falling[falling > starts[2]]
    highs = [f - r for r in rising[rising > starts[2]] for f in settled[settled > r][:1]]
    lows = [r - f for f in settled for r in rising[rising > f][:1]]
    return counts, min(highs + lows)


def main():
    # The channel's segments are CI's longest path, so these runs yield the cores to them while
    # both run, and finish once the segments have.
    os.nice(5)
    conditions = channel.corner()
    folder = conditions["dir"]
    channel.compile_logic(folder)
    chosen = channel.search(folder, header_at(conditions, *SELECTION, "header_selection.spice"))
    print(f"hold_code = {chosen}")
    worst_edges, worst_pulse = 0, 1.0
    for vdd, temp in EXTREMES:
        moved = header_at(conditions, vdd, temp, f"header_{vdd}_{temp}.spice")
        channel.code_passes(folder, moved, chosen)
        counts, pulse = edges_per_period(folder, chosen, vdd)
        wrong = sum(count != 8 for count in counts)
        print(f"edges {vdd} V {temp} C: {' '.join(map(str, counts))}, shortest pulse {pulse * 1e9:.2f} ns")
        worst_edges, worst_pulse = max(worst_edges, wrong), min(worst_pulse, pulse)
    print(f"hold_edge_errors = {worst_edges}")
    print(f"hold_min_pulse_ns = {worst_pulse * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, phase_count.PhaseError, rawfile.RawError) as error:
        print(f"code_hold bench failed: {error}", file=sys.stderr)
        sys.exit(1)
