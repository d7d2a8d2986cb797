"""Recovery of the held output after each change of the lp pin, and the supply current of each mode."""

import os
import sys

import numpy as np

from measure.command import Parser, run
from measure.rawfile import read_raw
from measure.sampling import transitions
from measure.settling import SettlingError, _checked, _mean, _segment, band_exit

# The low-power mode runs on a third of the main current. Under half is the least that shows
# the pin switched the mode at all.
MODE_CURRENT_RATIO = 0.5


def recovery(time, value, edge, stop, tolerance=1e-3):
    """Time from edge until value stays within tolerance of its final value, in us, and the
    largest deviation from that value, in V. A value that never leaves the band recovers in 0."""
    time, value = _checked(time, value)
    if not time[0] <= edge < stop <= time[-1]:
        raise SettlingError(f"window {edge:.6g} s to {stop:.6g} s is not inside the record")
    width = stop - edge
    final = _mean(time, value, stop - 0.02 * width, stop)
    band = tolerance * abs(final)
    window_time, window_value = _segment(time, value, edge, stop)
    deviation = float(np.max(np.abs(window_value - final)))
    exit_time = band_exit(window_time, window_value, final, band)
    if exit_time is None:
        return 0.0, deviation, final
    if exit_time == np.inf:
        raise SettlingError(f"did not come back within {tolerance:.2%} by the end of its window")
    if exit_time > stop - 0.1 * width:
        raise SettlingError(f"did not come back within {tolerance:.2%} in the first 90% of its window")
    return (exit_time - edge) * 1e6, deviation, final


def mode_currents(time, supply, mode, stops):
    """Mean current drawn from the supply in the last fifth of each stretch that ends at one of
    stops or at the end of the record, as lists for the stretches with the mode pin low and high,
    in A."""
    bounds = [float(time[0])] + sorted(stops) + [float(time[-1])]
    middle = 0.5 * (np.min(mode) + np.max(mode))
    low, high = [], []
    for start, end in zip(bounds, bounds[1:]):
        drawn = -_mean(time, supply, end - 0.2 * (end - start), end)
        level = np.interp(end - 0.1 * (end - start), time, mode)
        (high if level > middle else low).append(drawn)
    return low, high


def parse(argv):
    parser = Parser(prog="python3 -m measure.toggle",
                    description="Recovery of the output after each edge of the mode pin.")
    parser.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--signal", default="v(hold)", help="output vector")
    parser.add_argument("--mode", default="v(lp)", help="mode pin vector, high in the low-power mode")
    parser.add_argument("--supply", default="i(vdd)", help="current of the supply source")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="band, fraction of the final value")
    return parser.parse_args(argv)


def measure(arguments):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), arguments.raw)
    plot = read_raw(path)
    time = plot["time"].real
    signal = plot[arguments.signal].real
    supply = plot[arguments.supply].real
    mode = plot[arguments.mode].real
    rises, falls = transitions(time, mode)
    if not rises or not falls:
        raise SettlingError("the mode pin must rise and fall in the record")

    # Each window ends where the next edge leaves its level, before the output can respond to it.
    edges = sorted([(instant, "rising") for instant in rises] + [(instant, "falling") for instant in falls])
    departures = sorted(sum(transitions(time, mode, departures=True), []))
    stops = departures[1:] + [float(time[-1])]
    results = []
    for (instant, polarity), stop in zip(edges, stops):
        try:
            results.append((instant, polarity) + recovery(time, signal, instant, stop, arguments.tolerance))
        except SettlingError as error:
            raise SettlingError(f"lp {polarity} at {instant * 1e6:.4f} us: {error}") from None

    # MODE CHECK
    low, high = mode_currents(time, supply, mode, departures)
    if min(low) <= 0 or max(high) <= 0:
        raise SettlingError("the supply current has the wrong sign")
    if max(high) > MODE_CURRENT_RATIO * min(low):
        raise SettlingError(f"lp high draws {max(high) * 1e6:.3f} uA against {min(low) * 1e6:.3f} uA "
                            f"with lp low, so the pin did not change the mode")
    return results, low, high


def report(results):
    edges, low, high = results
    for instant, polarity, recovered_us, deviation, final in edges:
        print(f"lp {polarity} at {instant * 1e6:.4f} us: output within 0.1% of {final:.4f} V "
              f"after {recovered_us:.4f} us, {deviation * 1e3:.3f} mV at most from it")
        print(f"toggle_us = {recovered_us:.5g}")
    print(f"iq_main_ua = {min(low) * 1e6:.5g}")
    print(f"iq_lp_ua = {max(high) * 1e6:.5g}")


def main(argv=None):
    return run("toggle", parse, measure, report, argv)


if __name__ == "__main__":
    sys.exit(main())
