#!/usr/bin/env python3
"""Compare a channel slice run at the bench's settings with its tight reference run."""
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts import phase_count, slices  # noqa: E402


def folder_of(out):
    found = sorted(Path(out).glob("spec/channel/*/command.log"))
    if len(found) != 1:
        raise phase_count.PhaseError(f"{out} holds {len(found)} channel runs, not one")
    return found[0].parent


def main(run, reference, release_us=None):
    run, reference = folder_of(run), folder_of(reference)
    texts = [(folder / "command.log").read_text(errors="replace") for folder in (run, reference)]
    logs = [np.loadtxt(folder / "slice" / "cosim.log", ndmin=2) for folder in (run, reference)]
    # runs made before the bench printed its release instant name it on the command line
    release_ns = 1e3 * (float(release_us) if release_us else slices.printed(texts[0], "release_us")["release_us"])
    compared, differ, running, shift = slices.compare_words(logs[0], logs[1], release_ns)
    print(f"edges_compared = {compared}")
    print(f"edges_differing = {differ}")
    print(f"running_count_difference_lsb = {running}")
    print(f"edge_shift_ns = {shift:.3f}")
    print(f"ring_frequency_difference_pct = {100 * slices.frequency_difference(*texts):.4f}")
    for label, text in zip(("run", "reference"), texts):
        for name, value in slices.printed(text, r"run_cpu_seconds|code_error_lsb|missed_cycles|spurious_toggles|code").items():
            print(f"{label}_{name} = {value:g}")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: compare_slices.py RUN_OUT REFERENCE_OUT [RELEASE_US]")
    try:
        main(*sys.argv[1:])
    except (OSError, ValueError, phase_count.PhaseError) as error:
        sys.exit(f"compare_slices failed: {error}")
