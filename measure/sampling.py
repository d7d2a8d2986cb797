"""Wake time and per-sample settling of the buffer under a SAR's switch cycles."""

import os
import sys

import numpy as np

from measure.command import Parser, run
from measure.rawfile import read_raw
from measure.settling import Edge, SettlingError, measure_edge


def transitions(time, logic, departures=False):
    """Rising and falling instants of a logic waveform, at half its swing.

    With departures set, each instant is where the waveform last sat within 1% of
    its swing of the level it leaves, which is where a window before it must end.
    """
    time = np.asarray(time, dtype=float)
    logic = np.asarray(logic, dtype=float)
    low, high = logic.min(), logic.max()
    swing = high - low
    if swing <= 0:
        raise SettlingError("logic signal never changes")
    middle = low + 0.5 * swing
    above = logic >= middle
    rising, falling = [], []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        goes_up = bool(above[index + 1])
        if departures:
            level = low if goes_up else high
            before = np.flatnonzero(np.abs(logic[:index + 1] - level) <= 0.01 * swing)
            if before.size == 0:
                raise SettlingError("logic signal starts inside an edge")
            instant = float(time[before[-1]])
        else:
            t0, t1 = time[index], time[index + 1]
            v0, v1 = logic[index], logic[index + 1]
            instant = float(t0 + (middle - v0) * (t1 - t0) / (v1 - v0))
        (rising if goes_up else falling).append(instant)
    return rising, falling


def sample_windows(time, switch):
    """(close, open) pairs of every sampling phase that opens again in the record."""
    closes, _ = transitions(time, switch)
    _, opens = transitions(time, switch, departures=True)
    windows = []
    for close in closes:
        later = [instant for instant in opens if instant > close]
        if later:
            windows.append((close, later[0]))
    if not windows:
        raise SettlingError("the switch never closes and opens again")
    return windows


def wake(time, out, enable, stop, tolerance=1e-3):
    """Time from enable to out within tolerance of its final value, in us."""
    rising, _ = transitions(time, enable)
    if len(rising) != 1:
        raise SettlingError(f"enable rises {len(rising)} times, once expected")
    edge = Edge(time=rising[0], start=rising[0])
    return measure_edge(time, out, edge, stop, tolerance=tolerance, of_final=True)


def sampled(time, hold, windows, tolerance=1e-3):
    """Settling of the sampling capacitor in each sampling phase."""
    results = []
    for number, (close, release) in enumerate(windows, start=1):
        try:
            results.append(measure_edge(time, hold, Edge(time=close, start=close), release,
                                        tolerance=tolerance))
        except SettlingError as error:
            raise SettlingError(f"sample {number} at {close * 1e6:.4f} us: {error}") from None
    return results


def parse(argv):
    parser = Parser(prog="python3 -m measure.sampling",
                    description="Wake time and the settling of every sampling phase.")
    parser.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--hold", default="v(hold)", help="sampling capacitor vector")
    parser.add_argument("--out", default="v(out)", help="buffer output vector")
    parser.add_argument("--switch", default="v(sw)", help="switch gate vector, high when closed")
    parser.add_argument("--enable", default="v(en)", help="enable vector")
    parser.add_argument("--samples", type=int, help="number of sampling phases expected")
    return parser.parse_args(argv)


def measure(arguments):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), arguments.raw)
    plot = read_raw(path)
    time = plot["time"].real
    switch = plot[arguments.switch].real
    windows = sample_windows(time, switch)

    # The wake window closes when the switch first opens after enable.
    enable_rise = transitions(time, plot[arguments.enable].real)[0]
    if not enable_rise:
        raise SettlingError("enable never rises")
    _, opens = transitions(time, switch, departures=True)
    first_open = [release for release in opens if release > enable_rise[0]]
    if not first_open:
        raise SettlingError("the switch never opens after enable")
    woken = wake(time, plot[arguments.out].real, plot[arguments.enable].real, first_open[0])

    tracked = [(close, release) for close, release in windows if close > first_open[0]]
    if arguments.samples is not None and len(tracked) != arguments.samples:
        raise SettlingError(f"{len(tracked)} sampling phases after wake, "
                            f"{arguments.samples} expected")
    return woken, sampled(time, plot[arguments.hold].real, tracked)


def report(results):
    woken, samples = results
    print(f"wake at {woken.edge.time * 1e6:.4f} us: out within 0.1% of "
          f"{woken.final:.4f} V after {woken.settle_us:.4f} us")
    print(f"wake_us = {woken.settle_us:.5g}")
    for number, result in enumerate(samples, start=1):
        print(f"sample {number} at {result.edge.time * 1e6:.4f} us: {result.initial:.4f} V to "
              f"{result.final:.4f} V, settles in {result.settle_us:.4f} us")
        print(f"settle_us = {result.settle_us:.5g}")


def main(argv=None):
    return run("sampling", parse, measure, report, argv)


if __name__ == "__main__":
    sys.exit(main())
