"""Input-unit headroom and readout spacing over the transfer curve."""
import numpy as np

from . import phase_count


class FigureError(ValueError):
    pass


def _curve(x, y, what):
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.ndim != 1 or x.shape != y.shape or x.size < 3:
        raise FigureError(f"{what}: need two equal vectors of three points or more")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FigureError(f"{what} holds a non-finite value")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise FigureError(f"{what} repeats a voltage")
    return x, y


def time_mean(time, values, start, stop):
    """Mean of values over the time between start and stop, weighted by the time steps."""
    time, values = np.asarray(time, float), np.asarray(values, float)
    if time.shape != values.shape:
        raise FigureError("time and values differ in length")
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise FigureError(f"fewer than two points between {start:.3e} and {stop:.3e} s")
    time, values = time[inside], values[inside]
    if not np.all(np.isfinite(values)):
        raise FigureError("values hold a non-finite number")
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def loss_point(top, current, operating, anchor=0.0, loss=0.01):
    """Top voltage above operating at which the unit's current has fallen by loss below its saturated line.

    top and current are a sweep of the unit's drain at fixed gate, source and bulk. The saturated
    line runs through the currents at operating and at anchor, a top deep in saturation, so the
    unit's output conductance does not count as lost headroom. A unit already compressed at
    operating takes the line down with it, and its margin then reads high by up to about the width
    of the knee.
    """
    top, current = _curve(top, current, "unit sweep")
    if not top[0] <= anchor < operating < top[-1]:
        raise FigureError(f"anchor {anchor:.4f} V and operating top {operating:.4f} V must lie in order "
                          f"inside the sweep {top[0]:.4f} .. {top[-1]:.4f} V")
    reference = float(np.interp(operating, top, current))
    if not reference > 0:
        raise FigureError(f"the unit carries {reference:.3e} A at its operating top, not a current")
    slope = (reference - float(np.interp(anchor, top, current))) / (operating - anchor)

    above = top > operating
    voltages = np.concatenate([[operating], top[above]])
    currents = np.concatenate([[reference], current[above]])
    shortfall = currents - (1 - loss) * (reference + slope * (voltages - operating))
    fallen = np.flatnonzero(shortfall <= 0)
    if fallen.size == 0:
        raise FigureError(f"the unit keeps {100 * (1 - loss):g}% of its saturated current to the end of the sweep")

    index = fallen[0]
    low, high = voltages[index - 1], voltages[index]
    share = shortfall[index - 1] / (shortfall[index - 1] - shortfall[index])
    return float(low + share * (high - low))


def unit_margin(top, current, operating, highest, anchor=0.0, loss=0.01):
    """How far the top may still rise above the highest it reached before the unit loses current."""
    if not (np.isfinite(operating) and np.isfinite(highest)):
        raise FigureError("operating or highest top is not a number")
    if highest < operating:
        raise FigureError(f"highest top {highest:.4f} V lies below the mean {operating:.4f} V")
    return loss_point(top, current, operating, anchor, loss) - highest


def check_bias(replica, measured, tolerance):
    """Each terminal of a replica unit must sit within tolerance of the voltage measured in the core."""
    if not measured:
        raise FigureError("no measured bias to compare")
    for name, volts in measured.items():
        if name not in replica:
            raise FigureError(f"the replica has no {name}")
        held = np.asarray(replica[name], float)
        if held.size == 0 or not np.all(np.isfinite(held)):
            raise FigureError(f"the replica's {name} is empty or not finite")
        if np.max(np.abs(held - volts)) > tolerance:
            raise FigureError(f"the replica's {name} sits at {held[0]:.4f} V, measured {volts:.4f} V")


def smallest_margin(margins):
    """The smallest of {half: [margin of each step]}, as (margin, half, step)."""
    rows = [(float(margin), half, step) for half, values in margins.items() for step, margin in enumerate(values)]
    if not rows:
        raise FigureError("no margins given")
    if not all(np.isfinite(row[0]) for row in rows):
        raise FigureError("a margin is not a number")
    return min(rows, key=lambda row: row[0])


def transitions(time, outputs, threshold, start, stop, hysteresis):
    """Crossings of threshold, either way, of every readout output of one ring, in time order.

    Only crossings between start and stop are kept, and each output must cross there.
    """
    if not outputs:
        raise FigureError("no readout outputs given")
    found = []
    for index, output in enumerate(outputs):
        times = phase_count.crossings(time, np.asarray(output, float) - threshold, hysteresis)
        times = times[(times >= start) & (times <= stop)]
        if times.size == 0:
            raise FigureError(f"readout output {index} does not switch between {start:.3e} and {stop:.3e} s")
        found.append(times)
    return np.sort(np.concatenate(found))


def closest_spacing(times):
    """Smallest gap between consecutive transitions."""
    times = np.asarray(times, float)
    if times.ndim != 1 or times.size < 2:
        raise FigureError("fewer than two transitions")
    if not np.all(np.isfinite(times)):
        raise FigureError("a transition time is not a number")
    gaps = np.diff(times)
    if np.any(gaps < 0):
        raise FigureError("transitions are not in time order")
    return float(np.min(gaps))


def closest_ring(spacings):
    """The smallest of {ring: closest spacing}, as (spacing, ring)."""
    if not spacings:
        raise FigureError("no rings given")
    if not all(np.isfinite(value) for value in spacings.values()):
        raise FigureError("a ring's spacing is not a number")
    ring = min(spacings, key=spacings.get)
    return float(spacings[ring]), ring
