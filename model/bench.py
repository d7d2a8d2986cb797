"""The model bench: block runs, the model's steps, the transistors' steps, and their agreement."""

import os
import re
import subprocess
import sys

import numpy as np

from measure.command import Parser, run
from measure.rawfile import read_plots, read_raw
from measure.settling import Edge, find_edges, measure_edge, settle_edges
from model.blocks import (NOISE_PLOT, STEPS, edge_name, read_blocks, read_noise, read_recovery,
                          recovery_settings)

BLOCKS_DECK = "benches/model/blocks.sp"
RECOVERY_DECK = "benches/model/recovery.sp"
STEP_DECK = "benches/settle.sp"
STEPS_DECK = "benches/model/steps.sp"
STEP_SIGNAL, STEP_STIMULUS = "v(hold)", "v(src)"
RECORD_STEP_S = 1e-9
OUTPUT_SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+hawfold_output\b", re.IGNORECASE | re.MULTILINE)
CORE_SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+hawfold_core\b(.*?)^\s*\.ends", re.IGNORECASE | re.MULTILINE | re.DOTALL)


class BenchError(Exception):
    pass


def parse(argv):
    parser = Parser(prog="python3 -m model.bench",
                    description="Build the settling model from block runs at one corner, rerun "
                                "the transistor steps and print their agreement.")
    parser.add_argument("--root", default=".", help="project root, where the decks are")
    return parser.parse_args(argv)


# DECKS
def compose(root, deck, header, netlist, settings=None):
    """The deck with the corner's models and netlists ahead of its body, its own includes rooted,
    and each control variable or composed vector of settings set to its value."""
    with open(os.path.join(root, deck)) as stream:
        lines = stream.read().splitlines()
    if not lines:
        raise BenchError(f"{deck} is empty")
    body = []
    unset = dict(settings or {})
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not os.path.isabs(words[1]):
            line = f".include {os.path.join(os.path.abspath(root), words[1])}"
        indent = line[:len(line) - len(line.lstrip())]
        if len(words) >= 3 and words[0] == "set" and words[2] == "=" and words[1] in unset:
            line = f"{indent}set {words[1]} = {unset.pop(words[1])}"
        if len(words) >= 4 and words[0] == "compose" and words[2] == "values" and words[1] in unset:
            line = f"{indent}compose {words[1]} values {unset.pop(words[1])}"
        body.append(line)
    if unset:
        raise BenchError(f"{deck} sets no {', '.join(unset)}")
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body) + "\n"


def y1_name(netlist):
    """y1 as the netlist spells it inside the core: in the output block of the schematic, or
    flattened into the extracted core."""
    with open(netlist) as stream:
        text = stream.read()
    if OUTPUT_SUBCIRCUIT.search(text):
        return "xout.y1"
    core = CORE_SUBCIRCUIT.search(text)
    if core and re.search(r"\bxout_y1\b", core.group(1)):
        return "xout_y1"
    raise BenchError(f"{netlist} holds neither the output block nor a flat core with the net xout_y1")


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


# TRANSISTOR STEPS
def transistor_edges(plot, step):
    """The record, the two edges and their settling of one transistor step, checked to be the
    step (low, high) rising first."""
    low, high = step
    time = plot["time"].real
    hold = plot[STEP_SIGNAL].real
    stimulus = plot[STEP_STIMULUS].real
    edges = find_edges(time, stimulus)
    polarities = [edge.polarity for edge in edges]
    if polarities != ["rising", "falling"]:
        raise BenchError(f"the transistor step {low:g} to {high:g} V holds the edges "
                         f"{', '.join(polarities) or 'none'}, not rising, falling")
    levels = (stimulus[0], float(np.interp(0.5 * (edges[0].time + edges[1].time), time, stimulus)))
    if abs(levels[0] - low) > 1e-3 or abs(levels[1] - high) > 1e-3:
        raise BenchError(f"the transistor step runs from {levels[0]:.4f} to {levels[1]:.4f} V, "
                         f"not from {low:g} to {high:g} V")
    return time, hold, edges, settle_edges(time, hold, edges)


def read_steps(path):
    """The transistor records of the steps after the settle bench's, and the noise plot."""
    plots = read_plots(path)
    expected = ("Transient Analysis",) * (len(STEPS) - 1) + (NOISE_PLOT,)
    names = tuple(plot.plotname for plot in plots)
    if names != expected:
        raise BenchError(f"{path}: holds the plots {', '.join(names) or 'none'}, not {', '.join(expected)}")
    return plots[:-1], plots[-1]


# MODEL STEPS
def model_edges(steps, step, edges, results):
    """The model's v(hold) on both edges of one step, over the transistor bench's own windows, and
    their settling."""
    low, high = step
    responses, predicted = [], []
    for key, edge, result in zip(((low, high), (high, low)), edges, results):
        duration = result.stop - edge.time
        model_time, model_hold = steps[key].response(duration)
        responses.append((model_time, model_hold))
        predicted.append(measure_edge(model_time, model_hold, Edge(time=0.0), duration))
    return responses, predicted


def write_record(path, start, time, transistor, edges, results, responses):
    """Both records on one grid, the model's held at the start level before its first edge."""
    grid = np.arange(time[0], time[-1], RECORD_STEP_S)
    model = np.full_like(grid, start)
    for edge, result, (model_time, model_hold) in zip(edges, results, responses):
        inside = (grid >= edge.time) & (grid <= result.stop)
        model[inside] = np.interp(grid[inside] - edge.time, model_time, model_hold)
        model[grid > result.stop] = model_hold[-1]
    table = np.column_stack((grid * 1e6, np.interp(grid, time, transistor), model))
    np.savetxt(path, table, delimiter=",", fmt="%.6g", header="time_us,transistor_v,model_v",
               comments="")


def record_name(step):
    return "model_step.csv" if step == STEPS[0] else f"model_step_{step[0]:g}_{step[1]:g}.csv"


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
    # The recovery runs ramp out at the slew rate that the block runs give, so they come second.
    y1 = y1_name(netlist)
    blocks = simulate(directory, "blocks", compose(arguments.root, BLOCKS_DECK, header, netlist, {"y1": y1}),
                      "blocks.raw")
    steps = read_blocks(blocks)
    recovery = simulate(directory, "recovery",
                        compose(arguments.root, RECOVERY_DECK, header, netlist, {"y1": y1, **recovery_settings(steps)}),
                        "recovery.raw")
    steps = read_recovery(steps, blocks, recovery)

    # TRANSISTOR STEPS
    settle = simulate(directory, "step", compose(arguments.root, STEP_DECK, header, netlist), "settle.raw")
    others = simulate(directory, "steps", compose(arguments.root, STEPS_DECK, header, netlist), "steps.raw")
    records, noise_plot = read_steps(others)
    noise = read_noise(noise_plot)

    edges = []
    for step, plot in zip(STEPS, [read_raw(settle)] + records):
        time, hold, found, transistor = transistor_edges(plot, step)
        responses, predicted = model_edges(steps, step, found, transistor)
        write_record(os.path.join(directory, record_name(step)), step[0], time, hold, found,
                     transistor, responses)
        low, high = step
        edges += list(zip(((low, high), (high, low)), transistor, predicted))
    return steps, noise, temperature, edges


def report(results):
    steps, noise, temperature, edges = results
    for key, measured, model in edges:
        step = steps[key]
        ugb, phase_margin = step.margins()
        error = 100 * (model.settle_us - measured.settle_us) / measured.settle_us
        gm, folding, mirror = step.transconductance, step.folding, step.mirror
        print(f"{edge_name(key)}: model {model.settle_us:.4f} us, transistors {measured.settle_us:.4f} us; "
              f"Gm {gm.gm * 1e6:.1f} uS, mirror pole {gm.pole_hz / 1e6:.1f} MHz, "
              f"zero {gm.zero_hz / 1e6:.0f} MHz, x1 and x2 poles {folding.pole_left_hz / 1e6:.1f} "
              f"and {folding.pole_right_hz / 1e6:.1f} MHz, cascodes {folding.current * 1e6:.2f} uA "
              f"with cj {folding.junction * 1e15:.0f} fF and loss {folding.loss:.2f}, "
              f"gate slope {step.gates.slope * 1e3:.0f} mV, y1 {mirror.capacitance * 1e15:.0f} fF "
              f"with slope {mirror.slope * 1e3:.1f} mV, Rz {step.output.rz / 1e3:.1f} kOhm and "
              f"{step.output.bottom_resistance / 1e3:.2f} kOhm under Cc, switch {step.sampler.resistance:.0f} Ohm")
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
