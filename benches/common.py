"""Pieces shared by the benches' scripts."""
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from scripts import phase_count, rawfile  # noqa: E402
from scripts.frequency import ring_frequency  # noqa: E402

GATE_LIMIT_MV = 2.0


class PostError(RuntimeError):
    pass


class BenchError(RuntimeError):
    """A command bench that can't finish. It lives here, and not in the bench that raises it,
    because a bench run as a script and the same file imported by another bench are two modules,
    and one could not catch the other's error."""


def folder():
    try:
        return Path(os.environ["SIGNOFF_DIR"])
    except KeyError:
        raise PostError("SIGNOFF_DIR is not set; this script runs after a deck under signoff") from None


def printed(name, where=None):
    """A figure that the deck printed as 'name = value' in run.log."""
    text = ((where or folder()) / "run.log").read_text(errors="replace")
    found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", text)
    if not found:
        raise PostError(f"the deck printed no {name}")
    return float(found[-1])


def check_gates():
    """Gate minus vcm before the stimulus; a bench whose bias has not settled measures nothing."""
    for side in ("p", "n"):
        offset = printed(f"gate_offset_{side}_mv")
        if not abs(offset) <= GATE_LIMIT_MV:
            raise PostError(f"gate minus vcm is {offset:.3f} mV on the {side} side before the stimulus, above {GATE_LIMIT_MV} mV")


def waveforms(name):
    path = folder() / name
    if not path.exists():
        raise PostError(f"the deck wrote no {name}")
    return rawfile.read(path)


def ring_pairs(vectors, ring):
    """The eight differential pairs of one ring, as the deck benches name them."""
    return [(vectors[f"v({ring}p{k})"], vectors[f"v({ring}n{k})"]) for k in range(8)]


def ring_frequencies(vectors, start, stop):
    """Frequency of each ring between start and stop."""
    return tuple(ring_frequency(vectors["time"], ring_pairs(vectors, ring), start, stop) for ring in ("p", "n"))


def segments(start, length, count, settle):
    """Measurement windows of a stepped input: each step settles, then is measured to its end."""
    return [(start + index * length + settle, start + (index + 1) * length) for index in range(count)]


def pin_difference(vectors, start, stop):
    time = vectors["time"]
    window = (time >= start) & (time <= stop)
    return float(np.mean(vectors["v(inp)"][window] - vectors["v(inn)"][window]))


def run(main):
    try:
        main()
    except (PostError, phase_count.PhaseError, rawfile.RawError, ValueError) as error:
        print(f"post failed: {error}", file=sys.stderr)
        sys.exit(1)
