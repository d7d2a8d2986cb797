"""The model bench: block runs, the model's step, the transistors' step, and their agreement."""

import os
import subprocess
import sys

import numpy as np

from measure.command import Parser, run
from measure.rawfile import read_raw
from measure.settling import Edge, find_edges, measure_edge, settle_edges
from model.blocks import EDGES, read_blocks

BLOCKS_DECK = "benches/model/blocks.sp"
STEP_DECK = "benches/settle.sp"
STEP_SIGNAL, STEP_STIMULUS = "v(hold)", "v(src)"
RECORD_STEP_S = 1e-9


class BenchError(Exception):
    pass


def parse(argv):
    parser = Parser(prog="python3 -m model.bench",
                    description="Build the settling model from block runs at one corner, rerun "
                                "the transistor step and print their agreement.")
    parser.add_argument("--root", default=".", help="project root, where the decks are")
    return parser.parse_args(argv)


# DECKS
def compose(root, deck, header, netlist):
    """The deck with the corner's models and netlists ahead of its body, and its own includes rooted."""
    with open(os.path.join(root, deck)) as stream:
        lines = stream.read().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    body = []
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(os.path.abspath(root), words[1])}"
        body.append(line)
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def simulate(directory, name, text, result):
    """Run one deck in the run folder. A non-zero exit, an error line or a missing result fails."""
    deck = os.path.join(directory, f"{name}.sp")
    log = os.path.join(directory, f"{name}.log")
    with open(deck, "w") as stream:
        stream.write(text)
    output = os.path.join(directory, result)
    if os.path.exists(output):
        os.remove(output)
    with open(log, "w") as stream:
        finished = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=directory,
                                  stdout=stream, stderr=subprocess.STDOUT)
    with open(log) as stream:
        errors = [line.strip() for line in stream if line.lower().startswith("error")]
    if finished.returncode != 0 or errors:
        detail = errors[0] if errors else f"exit status {finished.returncode}"
        raise BenchError(f"ngspice failed on {name}.sp ({detail}), see {log}")
    if not os.path.exists(output):
        raise BenchError(f"ngspice wrote no {result} for {name}.sp, see {log}")
    return output


# TRANSISTOR STEP
def transistor_edges(path):
    plot = read_raw(path)
    time = plot["time"].real
    hold = plot[STEP_SIGNAL].real
    edges = find_edges(time, plot[STEP_STIMULUS].real)
    polarities = [edge.polarity for edge in edges]
    expected = [name for name, _, _ in EDGES]
    if polarities != expected:
        raise BenchError(f"the transistor step holds the edges {', '.join(polarities) or 'none'}, "
                         f"not {', '.join(expected)}")
    return time, hold, edges, settle_edges(time, hold, edges)


# MODEL STEP
def model_edges(steps, edges, results):
    """The model's v(hold) on each edge, over the transistor bench's own window, and its settling."""
    responses, predicted = [], []
    for (name, _, _), edge, result in zip(EDGES, edges, results):
        duration = result.stop - edge.time
        model_time, model_hold = steps[name].response(duration)
        responses.append((model_time, model_hold))
        predicted.append(measure_edge(model_time, model_hold, Edge(time=0.0), duration))
    return responses, predicted


def write_record(path, time, transistor, edges, results, responses):
    """Both records on one grid, the model's held at the start level before its first edge."""
    grid = np.arange(time[0], time[-1], RECORD_STEP_S)
    model = np.full_like(grid, EDGES[0][1])
    for edge, result, (model_time, model_hold) in zip(edges, results, responses):
        inside = (grid >= edge.time) & (grid <= result.stop)
        model[inside] = np.interp(grid[inside] - edge.time, model_time, model_hold)
        model[grid > result.stop] = model_hold[-1]
    table = np.column_stack((grid * 1e6, np.interp(grid, time, transistor), model))
    np.savetxt(path, table, delimiter=",", fmt="%.6g", header="time_us,transistor_v,model_v",
               comments="")


def measure(arguments):
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not directory or not header or not netlist:
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set, as signoff does")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    if not np.isfinite(temperature):
        raise BenchError("SIGNOFF_TEMP must be set, as signoff does")
    # ngspice reads signoff's .spiceinit through SPICE_USERINIT_DIR, so the decks run as the plain
    # benches do. A .spiceinit in the run folder would be read in its place.
    if not os.environ.get("SPICE_USERINIT_DIR"):
        raise BenchError("SPICE_USERINIT_DIR must be set, as signoff does, for its ngspice settings")

    # BLOCK RUNS AND THE MODEL
    blocks = simulate(directory, "blocks", compose(arguments.root, BLOCKS_DECK, header, netlist),
                      "blocks.raw")
    steps, noise = read_blocks(blocks)

    # TRANSISTOR STEP
    step = simulate(directory, "step", compose(arguments.root, STEP_DECK, header, netlist), "settle.raw")
    time, hold, edges, transistor = transistor_edges(step)

    responses, predicted = model_edges(steps, edges, transistor)
    write_record(os.path.join(directory, "model_step.csv"), time, hold, edges, transistor, responses)
    return steps, noise, temperature, transistor, predicted


def report(results):
    steps, noise, temperature, transistor, predicted = results
    for (name, _, _), measured, model in zip(EDGES, transistor, predicted):
        step = steps[name]
        ugb, phase_margin = step.margins()
        error = 100 * (model.settle_us - measured.settle_us) / measured.settle_us
        gm, folding = step.transconductance, step.folding
        print(f"{name} edge: model {model.settle_us:.4f} us, transistors {measured.settle_us:.4f} us; "
              f"Gm {gm.gm * 1e6:.1f} uS, mirror pole {gm.pole_hz / 1e6:.1f} MHz, "
              f"zero {gm.zero_hz / 1e6:.0f} MHz, x1 and x2 poles {folding.pole_left_hz / 1e6:.1f} "
              f"and {folding.pole_right_hz / 1e6:.1f} MHz, cascodes {folding.current * 1e6:.2f} uA "
              f"with cj {folding.junction * 1e15:.0f} fF, switch {step.sampler.resistance:.0f} Ohm")
        print(f"model_settle_us = {model.settle_us:.5g}")
        print(f"transistor_settle_us = {measured.settle_us:.5g}")
        print(f"model_slew_vus = {step.slew_rate() * 1e-6:.5g}")
        print(f"model_ugb_mhz = {ugb / 1e6:.5g}")
        print(f"model_pm_deg = {phase_margin:.5g}")
        print(f"model_gain_db = {20 * np.log10(step.dc_gain()):.5g}")
        print(f"model_static_error_mv = {(step.curve.rest() - step.final) * 1e3:.5g}")
        print(f"model_sampled_noise_uvrms = {noise.sampled(step, temperature) * 1e6:.5g}")
        print(f"settle_error_pct = {error:.4g}")
    print(f"model_noise_uvrms = {noise.integrated() * 1e6:.5g}")


def main(argv=None):
    return run("model", parse, measure, report, argv)


if __name__ == "__main__":
    sys.exit(main())
