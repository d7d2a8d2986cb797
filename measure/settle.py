"""Print the 0.1% settling time and the slew rate of every edge in a raw file."""

import os
import sys

from measure.command import Parser, run
from measure.rawfile import read_raw
from measure.settling import SettlingError, find_edges, settle_edges, worst


def parse(argv):
    parser = Parser(prog="python3 -m measure.settle",
                    description="Settling time and slew of each edge of a signal, "
                                "with the edges taken from a stimulus vector.")
    parser.add_argument("raw", help="raw file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("signal", help="vector to measure, e.g. v(hold)")
    parser.add_argument("stimulus", help="vector that holds the edges, e.g. v(src)")
    parser.add_argument("--plot", help="plot name, when the file holds several")
    parser.add_argument("--edges", type=int, help="number of edges the stimulus must hold")
    parser.add_argument("--min-step", type=float, default=0.1, help="smallest stimulus step, V")
    parser.add_argument("--tolerance", type=float, default=1e-3, help="settling band, fraction of the step")
    parser.add_argument("--inverting", action="store_true",
                        help="the signal steps against the stimulus")
    return parser.parse_args(argv)


def measure(arguments):
    path = os.path.join(os.environ.get("SIGNOFF_DIR", ""), arguments.raw)
    plot = read_raw(path, arguments.plot)
    time = plot["time"].real
    signal = plot[arguments.signal].real
    stimulus = plot[arguments.stimulus].real

    edges = find_edges(time, stimulus, min_step=arguments.min_step)
    if not edges:
        raise SettlingError(f"{arguments.stimulus} holds no step above {arguments.min_step} V")
    if arguments.edges is not None and len(edges) != arguments.edges:
        raise SettlingError(f"{arguments.stimulus} holds {len(edges)} edges, "
                            f"{arguments.edges} expected")
    results = settle_edges(time, signal, edges, tolerance=arguments.tolerance)

    # A signal that steps against its stimulus means a wrong vector or a sign slip.
    for number, result in enumerate(results, start=1):
        opposite = result.polarity != result.edge.polarity
        if opposite != arguments.inverting:
            raise SettlingError(f"edge {number}: {arguments.signal} is {result.polarity} "
                                f"where {arguments.stimulus} is {result.edge.polarity}")
    return results


def report(results):
    for number, result in enumerate(results, start=1):
        print(f"edge {number} {result.polarity} at {result.edge.time * 1e6:.4f} us: "
              f"settles in {result.settle_us:.4f} us, slews at {result.slew_vus:.3f} V/us, "
              f"{result.initial:.4f} V to {result.final:.4f} V")
        print(f"settle_us = {result.settle_us:.5g}")
        print(f"slew_vus = {result.slew_vus:.5g}")

    # One figure a run for the rows that take a statistic over mismatch samples
    settle_us, slew_vus = worst(results)
    print(f"settle_worst_us = {settle_us:.5g}")
    print(f"slew_worst_vus = {slew_vus:.5g}")


def main(argv=None):
    return run("settle", parse, measure, report, argv)


if __name__ == "__main__":
    sys.exit(main())
