"""Comparison of two channel runs of one slice: decoded advances edge by edge, ring frequencies."""
import re

import numpy as np

from .phase_count import PhaseError


def decoded(log, release_ns):
    """(edge times in ns, advance_p, advance_n) of the valid edges after release, from a cosim log array."""
    log = np.asarray(log, float)
    if log.ndim != 2 or log.shape[1] < 4:
        raise PhaseError("a cosim log needs time, both advances and the valid flag on each line")
    kept = log[(log[:, 0] > release_ns) & (log[:, 3] == 1)]
    if len(kept) == 0:
        raise PhaseError("no valid decoded edge after the release")
    return kept[:, 0], kept[:, 1].astype(int), kept[:, 2].astype(int)


def compare_words(first, second, release_ns, tolerance_ns=2.0):
    """Edges compared, edges whose decoded advances differ, the largest difference of the running
    decoded count of either ring, and the largest shift of a sampling edge, for two logs of the
    same slice.

    Edges are paired by time; a sampling edge missing from either run counts as a difference. A
    ring step that falls a fraction of a nanosecond from a sampling edge may be taken at that edge
    in one run and at the next in the other, which changes two words but leaves the running count
    within one step.
    """
    time_a, p_a, n_a = decoded(first, release_ns)
    time_b, p_b, n_b = decoded(second, release_ns)
    nearest = np.clip(np.searchsorted(time_b, time_a), 1, len(time_b) - 1) if len(time_b) > 1 else np.zeros(len(time_a), int)
    nearest = np.where(np.abs(time_b[nearest - 1] - time_a) < np.abs(time_b[nearest] - time_a), nearest - 1, nearest)
    paired = np.abs(time_b[nearest] - time_a) <= tolerance_ns
    differ = np.count_nonzero(~paired) + abs(len(time_a) - len(time_b))
    differ += np.count_nonzero((p_a[paired] != p_b[nearest[paired]]) | (n_a[paired] != n_b[nearest[paired]]))
    if not np.any(paired) or not np.all(np.diff(nearest[paired]) == 1):
        raise PhaseError("the two runs' sampling edges do not pair one to one")
    running = max(int(np.max(np.abs(np.cumsum(a[paired]) - np.cumsum(b[nearest[paired]]))))
                  for a, b in ((p_a, p_b), (n_a, n_b)))
    shift = float(np.max(np.abs(time_b[nearest[paired]] - time_a[paired])))
    return int(np.count_nonzero(paired)), int(differ), running, shift


def printed(text, pattern):
    """{name: value} of every 'name = value' line whose name matches pattern."""
    found = {name: float(value) for name, value in re.findall(rf"(?m)^({pattern})\s*=\s*(\S+)", text)}
    if not found:
        raise PhaseError(f"no figure matching {pattern}")
    return found


def frequency_difference(first_text, second_text):
    """Largest relative difference of the ring frequencies that both runs printed on each DC step."""
    first = printed(first_text, r"ring_[pn]_\w+_mhz")
    second = printed(second_text, r"ring_[pn]_\w+_mhz")
    if set(first) != set(second):
        raise PhaseError("the two runs printed different ring frequencies")
    return max(abs(first[name] / second[name] - 1) for name in first)
