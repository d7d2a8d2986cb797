"""Wake time of the buffer from enable, and the settling of every step of an input sequence."""

import os
import sys

from measure.command import Parser, run
from measure.rawfile import read_raw
from measure.sampling import wake
from measure.settling import SettlingError, find_edges, settle_edges, worst

# A window runs from an edge's midpoint to the departure of the next edge, so it is half an
# edge short of the step period. One percent covers that and the simulator's time points.
WINDOW_SHARE = 0.99


def windows(time, edges, period):
    """End of each edge's window: the departure of the next edge, or the end of the record for
    the last. Every window must last the step period."""
    stops = [edge.before for edge in edges[1:]] + [float(time[-1])]
    for number, (edge, stop) in enumerate(zip(edges, stops), start=1):
        length = stop - edge.time
        if length >= WINDOW_SHARE * period:
            continue
        if number == len(edges):
            raise SettlingError(f"the record ends {length * 1e6:.4f} us after edge {number}, "
                                f"{period * 1e6:.4g} us expected")
        raise SettlingError(f"edge {number + 1} comes {length * 1e6:.4f} us after edge {number}, "
                            f"{period * 1e6:.4g} us expected")
    return stops


def sequence(time, signal, stimulus, enable, edges_expected, period, min_step=0.1, tolerance=1e-3):
    """Wake result and the settling results of every step, in order."""
    edges = find_edges(time, stimulus, min_step=min_step)
    if len(edges) != edges_expected:
        raise SettlingError(f"the stimulus holds {len(edges)} edges, {edges_expected} expected")
    stops = windows(time, edges, period)

    # WAKE
    # The wake window closes where the first step leaves its plateau.
    try:
        woken = wake(time, signal, enable, edges[0].before, tolerance=tolerance)
    except SettlingError as error:
        raise SettlingError(f"wake: {error}") from None

    # STEPS
    results = settle_edges(time, signal, edges, stops, tolerance=tolerance)
    for number, result in enumerate(results, start=1):
        if result.polarity != result.edge.polarity:
            raise SettlingError(f"edge {number}: the output is {result.polarity} "
                                f"where the stimulus is {result.edge.polarity}")
    return woken, results


def parse(argv):
    parser = Parser(prog="python3 -m measure.sequence",
                    description="Wake time from enable and the settling of every step of a sequence.")
    parser.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("--signal", default="v(pad)", help="output vector")
    parser.add_argument("--stimulus", default="v(src)", help="vector that holds the steps")
    parser.add_argument("--enable", default="v(en)", help="enable vector")
    parser.add_argument("--edges", type=int, required=True, help="number of steps the stimulus must hold")
    parser.add_argument("--window", type=float, required=True, help="step period, s")
    parser.add_argument("--min-step", type=float, default=0.1, help="smallest stimulus step, V")
    return parser.parse_args(argv)


def measure(arguments):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), arguments.raw)
    plot = read_raw(path)
    time = plot["time"].real
    return sequence(time, plot[arguments.signal].real, plot[arguments.stimulus].real,
                    plot[arguments.enable].real, arguments.edges, arguments.window,
                    min_step=arguments.min_step)


def report(results):
    woken, steps = results
    print(f"wake at {woken.edge.time * 1e6:.4f} us: output within 0.1% of "
          f"{woken.final:.4f} V after {woken.settle_us:.4f} us")
    print(f"wake_us = {woken.settle_us:.5g}")
    for number, result in enumerate(steps, start=1):
        print(f"step {number} {result.polarity} at {result.edge.time * 1e6:.4f} us: "
              f"{result.initial:.4f} V to {result.final:.4f} V, settles in {result.settle_us:.4f} us")
        print(f"settle_us = {result.settle_us:.5g}")
    settle_us, _ = worst(steps)
    print(f"settle_worst_us = {settle_us:.5g}")


def main(argv=None):
    return run("sequence", parse, measure, report, argv)


if __name__ == "__main__":
    sys.exit(main())
