"""Ring phase from differential zero crossings, and its comparison with the decoded counts."""
import numpy as np


class PhaseError(ValueError):
    pass


def crossings(time, signal, hysteresis):
    """Times at which signal passes zero, each counted once it has moved past +-hysteresis.

    The time is interpolated at the zero itself; a wobble inside the band counts nothing.
    """
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    if time.size != signal.size or time.size < 2:
        raise PhaseError("time and signal must be equal and longer than one point")
    if not np.all(np.isfinite(signal)):
        raise PhaseError("signal holds a non-finite value")
    found, state, last_zero = [], 0, None
    for index in range(1, time.size):
        a, b = signal[index - 1], signal[index]
        if (a <= 0 < b or a >= 0 > b) and b != a:
            last_zero = time[index - 1] + (time[index] - time[index - 1]) * (-a) / (b - a)
        if b > hysteresis and state <= 0:
            if state < 0 and last_zero is not None:
                found.append(last_zero)
            state = 1
        elif b < -hysteresis and state >= 0:
            if state > 0 and last_zero is not None:
                found.append(last_zero)
            state = -1
    return np.array(found)


def step_times(time, pairs, hysteresis=0.05):
    """Sorted crossing times of every differential pair of one ring; each is one ring step."""
    if not pairs:
        raise PhaseError("no ring outputs given")
    every = [crossings(time, np.asarray(p) - np.asarray(n), hysteresis) for p, n in pairs]
    return np.sort(np.concatenate(every))


def readout_delays(time, pairs, outputs, hysteresis=0.05, longest=100e-9):
    """Delay from each pair's differential crossing to the next crossing of its output, for
    every crossing that such an output crossing follows within longest.

    outputs[k] is the readout of pair k with its threshold already taken off.
    """
    if len(pairs) != len(outputs) or not pairs:
        raise PhaseError("one output is needed for each pair")
    delays = []
    for (p, n), output in zip(pairs, outputs):
        ring = crossings(time, np.asarray(p) - np.asarray(n), hysteresis)
        read = crossings(time, output, hysteresis)
        after = np.searchsorted(read, ring, side="right")
        found = after < len(read)
        gaps = read[after[found]] - ring[found]
        delays.extend(gaps[gaps < longest])
    if len(delays) < len(pairs):
        raise PhaseError(f"only {len(delays)} readout crossings follow the ring's")
    return np.array(delays)


def unanswered(time, pairs, outputs, start, stop, hysteresis=0.05, longest=100e-9):
    """Ring crossings between start and stop that their readout output does not follow.

    outputs[k] is the readout of pair k with its threshold already taken off. A crossing of pair
    k is answered when the first crossing of output k after it comes within longest and before
    the pair's next crossing; a stopped or skipping output leaves crossings unanswered.
    """
    if len(pairs) != len(outputs) or not pairs:
        raise PhaseError("one output is needed for each pair")
    lost, seen = 0, 0
    for (p, n), output in zip(pairs, outputs):
        ring = crossings(time, np.asarray(p) - np.asarray(n), hysteresis)
        read = crossings(time, output, hysteresis)
        following = np.append(ring[1:], np.inf)
        inside = (ring >= start) & (ring <= stop)
        after = np.searchsorted(read, ring[inside], side="right")
        answer = np.append(read, np.inf)[after]
        answered = (answer - ring[inside] <= longest) & (answer < following[inside])
        lost += int(np.count_nonzero(~answered))
        seen += int(np.count_nonzero(inside))
    if seen == 0:
        raise PhaseError(f"no ring crossing between {start} and {stop}")
    return lost


def count_at(steps, instants):
    """Number of ring steps strictly before each instant."""
    return np.searchsorted(np.asarray(steps), np.asarray(instants), side="left")


def rising_edges(time, signal, threshold):
    """Interpolated times at which signal rises through threshold."""
    time, signal = np.asarray(time, float), np.asarray(signal, float)
    below = signal[:-1] < threshold
    above = signal[1:] >= threshold
    index = np.nonzero(below & above)[0]
    a, b = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (threshold - a) / (b - a)


def compare(decoded_advance, true_counts):
    """Largest decoded-minus-true error in steps (about its median) and the ring cycles lost.

    decoded_advance[k] is the logic's advance for sample k and true_counts[k] the ring's step
    count at the instant of that sample. Cycle slips show as jumps of 16 in the error; each
    jump counts as the whole cycles it holds.
    """
    advance = np.asarray(decoded_advance, float)
    counts = np.asarray(true_counts, float)
    if advance.size != counts.size or advance.size < 2:
        raise PhaseError(f"{advance.size} decoded samples against {counts.size} true counts")
    decoded = np.cumsum(advance) - advance[0]
    true = counts - counts[0]
    error = decoded - true
    offset = np.median(error)
    largest = float(np.max(np.abs(error - offset)))
    slips = int(np.sum(np.rint(np.abs(np.diff(error)) / 16.0)))
    return largest, slips
