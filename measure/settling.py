"""Settling time and slew rate of stepped transient signals."""

from dataclasses import dataclass

import numpy as np


class SettlingError(Exception):
    """An edge cannot be measured, or did not settle inside its window."""


@dataclass(frozen=True)
class Edge:
    time: float              # reference instant, s
    start: float = None      # instant the stimulus leaves its plateau, s
    polarity: str = ""       # of the stimulus, when known

    @property
    def before(self):
        return self.time if self.start is None else self.start


@dataclass(frozen=True)
class EdgeResult:
    edge: Edge
    stop: float              # end of the window, s
    polarity: str            # of the measured signal
    initial: float           # V
    final: float             # V
    settle_us: float
    slew_vus: float

    @property
    def step(self):
        return self.final - self.initial


def find_edges(time, stimulus, min_step=0.1, flat=None, min_plateau=20e-9):
    """Edges at each midpoint crossing between consecutive plateaus of a stimulus."""
    time, stimulus = _checked(time, stimulus)
    flat = 1e-3 * min_step if flat is None else flat

    # PLATEAUS
    # A plateau is a run of samples within flat of its first sample that lasts at
    # least min_plateau, so the few short steps a simulator takes inside an edge
    # do not count as plateaus.
    plateaus = []
    first = 0
    for index in range(1, len(time) + 1):
        if index == len(time) or abs(stimulus[index] - stimulus[first]) > flat:
            last = index - 1
            if time[last] - time[first] >= min_plateau:
                plateaus.append((first, last, float(np.mean(stimulus[first:last + 1]))))
            first = index

    # MIDPOINT CROSSINGS
    edges = []
    for (_, leave, level), (arrive, _, next_level) in zip(plateaus, plateaus[1:]):
        if abs(next_level - level) <= min_step:
            continue
        middle = 0.5 * (level + next_level)
        crossing = _crossing(time, stimulus, middle, leave, arrive + 1)
        if crossing is None:
            raise SettlingError(f"stimulus does not cross {middle:.4g} V between "
                                f"{time[leave]:.6g} s and {time[arrive]:.6g} s")
        polarity = "rising" if next_level > level else "falling"
        edges.append(Edge(time=crossing, start=float(time[leave]), polarity=polarity))
    return edges


def settle_edges(time, value, edges, stops=None, tolerance=1e-3, select=None, min_step=1e-6):
    """Settling time and slew of each edge, in the edges' order.

    edges holds Edge objects or plain times. A window runs from its edge to the
    next edge, or to the end of the record, unless stops gives the window ends.
    select picks the edges to report by index, and every edge still bounds the
    window of the edge before it.
    """
    time, value = _checked(time, value)
    edges = [edge if isinstance(edge, Edge) else Edge(time=float(edge)) for edge in edges]
    if not edges:
        raise SettlingError("no edges to measure")
    # A window stops where the next edge leaves its plateau, not at its midpoint,
    # because the output can move by more than the band within half an edge.
    if stops is None:
        stops = [edge.before for edge in edges[1:]] + [float(time[-1])]
    if len(stops) != len(edges):
        raise SettlingError(f"{len(edges)} edges but {len(stops)} window ends")
    indices = range(len(edges)) if select is None else list(select)

    results = []
    for index in indices:
        if not 0 <= index < len(edges):
            raise SettlingError(f"edge {index} selected, only {len(edges)} edges")
        try:
            results.append(measure_edge(time, value, edges[index], stops[index],
                                        tolerance=tolerance, min_step=min_step))
        except SettlingError as error:
            raise SettlingError(f"edge {index + 1} at {edges[index].time * 1e6:.4f} us: {error}") from None
    return results


def measure_edge(time, value, edge, stop, tolerance=1e-3, min_step=1e-6, of_final=False):
    """Settling and slew of one edge. The band is tolerance times the step, or
    times the final value when of_final is set."""
    time, value = _checked(time, value)
    edge = edge if isinstance(edge, Edge) else Edge(time=float(edge))
    start = edge.time
    if not time[0] <= edge.before <= start < stop <= time[-1]:
        raise SettlingError(f"window {start:.6g} s to {stop:.6g} s is not inside the record "
                            f"{time[0]:.6g} s to {time[-1]:.6g} s")
    width = stop - start

    # LEVELS
    initial = float(np.interp(edge.before, time, value))
    final = _mean(time, value, stop - 0.02 * width, stop)
    step = final - initial
    if abs(step) <= min_step:
        raise SettlingError(f"step of {step:.4g} V is too small to measure")
    polarity = "rising" if step > 0 else "falling"

    # SETTLING
    # The band is tested on the samples and on the window ends, and the exit is
    # interpolated between the last sample outside and the first one inside.
    window_time, window_value = _segment(time, value, start, stop)
    band = tolerance * abs(final if of_final else step)
    exit_time = band_exit(window_time, window_value, final, band)
    if exit_time is None:
        raise SettlingError("signal is inside the band at the edge, so it did not step")
    if exit_time == np.inf:
        raise SettlingError(f"did not settle to {tolerance:.2%} by the end of its window")
    if exit_time > stop - 0.1 * width:
        raise SettlingError(f"did not settle to {tolerance:.2%} within the first 90% of its "
                            f"window, last outside the band at {exit_time * 1e6:.4f} us")

    # SLEW
    low = _crossing(window_time, window_value, initial + 0.2 * step)
    high = _crossing(window_time, window_value, initial + 0.8 * step)
    if low is None or high is None or high <= low:
        raise SettlingError("no 20% and 80% crossings of the step")
    slew = 0.6 * abs(step) / (high - low)

    return EdgeResult(edge=edge, stop=stop, polarity=polarity, initial=initial, final=final,
                      settle_us=(exit_time - start) * 1e6, slew_vus=slew * 1e-6)


def band_exit(time, value, final, band):
    """The instant at which value last leaves the band about final, interpolated between the
    samples either side: None if it never leaves, and infinity if it is still out at the end."""
    outside = np.flatnonzero(np.abs(value - final) > band)
    if outside.size == 0:
        return None
    last = outside[-1]
    if last == len(time) - 1:
        return np.inf
    side = np.sign(value[last] - final)
    return _interpolate(time[last], value[last], time[last + 1], value[last + 1], final + side * band)


def worst(results):
    """Largest settling time and smallest slew over all results."""
    if not results:
        raise SettlingError("no results to take the worst of")
    return max(r.settle_us for r in results), min(r.slew_vus for r in results)


def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 2:
        raise SettlingError("time and value must be one-dimensional, of one length, with two samples or more")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(value)):
        raise SettlingError("record holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise SettlingError("time is not monotonic")
    return time, value


def _segment(time, value, start, stop):
    inside = (time > start) & (time < stop)
    segment_time = np.concatenate(([start], time[inside], [stop]))
    segment_value = np.concatenate(([np.interp(start, time, value)], value[inside],
                                    [np.interp(stop, time, value)]))
    return segment_time, segment_value


def _mean(time, value, start, stop):
    # Simulator time steps are uneven, so the mean is weighted by time.
    segment_time, segment_value = _segment(time, value, start, stop)
    area = np.sum(0.5 * (segment_value[1:] + segment_value[:-1]) * np.diff(segment_time))
    return float(area / (stop - start))


def _interpolate(t0, v0, t1, v1, level):
    if v1 == v0:
        return float(t1)
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def _crossing(time, value, level, first=0, stop=None):
    stop = len(time) if stop is None else stop
    above = value[first:stop] >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        return None
    index = first + changes[0]
    return _interpolate(time[index], value[index], time[index + 1], value[index + 1], level)
