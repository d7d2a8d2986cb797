"""Datasheet plots from a signoff sim run folder of the hawfold benches."""

import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

# Run as a script from the project root, so measure/ is reached through the parent of doc/.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure.rawfile import RawFileError, read_raw  # noqa: E402
from measure.settling import SettlingError, find_edges, settle_edges  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:orange",
          "ff_cold": "tab:green", "ff_hot": "tab:red"}
DPI = 100
# Edges of the settle bench's stimulus, which the model bench reruns: time in us, from, to
MODEL_EDGES = ((2.0005, 0.65, 1.15), (5.0005, 1.15, 0.65))
SOURCE = "extracted core"
PREFIX = ""              # of the file names, for a second mode
SPAN_US = 0.8            # time from each edge that the settling and model plots show


class PlotError(Exception):
    """An input of a plot is missing or does not hold what the plot needs."""


# INPUTS

def check_extracted(run):
    netlist = run / "netlists" / "hawfold_core.spice"
    if not netlist.is_file():
        raise PlotError(f"{netlist}: missing, so the run did not simulate the extracted core")
    with open(netlist, errors="replace") as stream:
        first = stream.readline()
    if "extracted" not in first:
        raise PlotError(f"{netlist}: first line {first.strip()!r} does not mark an extracted netlist")


def run_folder(run, bench, corner):
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run folder of bench {bench} at {corner}")
    return folder


def needed_file(path):
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    return path


def raw_plot(path):
    try:
        return read_raw(needed_file(path))
    except RawFileError as error:
        raise PlotError(str(error)) from None


def figures(log, name):
    text = needed_file(log).read_text(errors="replace")
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    try:
        return [float(value) for value in values]
    except ValueError:
        raise PlotError(f"{log}: {name} holds a value that is not a number") from None


def one_figure(log, name):
    values = figures(log, name)
    if len(values) != 1:
        raise PlotError(f"{log}: {len(values)} values of {name}, one expected")
    return values[0]


def gain_points(log):
    text = needed_file(log).read_text(errors="replace")
    blocks = re.split(r"^gain point: ", text, flags=re.MULTILINE)[1:]
    if not blocks:
        raise PlotError(f"{log}: no gain point")
    levels, gains = [], []
    for block in blocks:
        out_v = re.findall(r"^out_v = (\S+)\s*$", block, re.MULTILINE)
        gain_db = re.findall(r"^gain_db = (\S+)\s*$", block, re.MULTILINE)
        if len(out_v) != 1 or len(gain_db) != 1:
            heading = block.splitlines()[0]
            raise PlotError(f"{log}: gain point '{heading}' lacks one out_v and one gain_db")
        levels.append(float(out_v[0]))
        gains.append(float(gain_db[0]))
    return np.array(levels), np.array(gains)


def offset_samples(run, corner, count):
    folder = run / "spec" / "offset"
    pattern = re.compile(rf"^{re.escape(corner)}_sample_(\d+)$")
    numbers = sorted(int(match.group(1)) for match in
                     (pattern.match(path.name) for path in folder.glob(f"{corner}_sample_*")) if match)
    if numbers != list(range(1, count + 1)):
        raise PlotError(f"{folder}: {len(numbers)} sample folders of {corner}, "
                        f"samples 1 to {count} expected")
    return np.array([one_figure(folder / f"{corner}_sample_{number}" / "run.log", "offset_mv")
                     for number in numbers])


def model_record(path):
    with open(needed_file(path), newline="") as stream:
        rows = list(csv.reader(stream))
    header = ["time_us", "transistor_v", "model_v"]
    if not rows or [cell.strip() for cell in rows[0]] != header:
        raise PlotError(f"{path}: header is not {','.join(header)}")
    if len(rows) < 3:
        raise PlotError(f"{path}: fewer than two rows of data")
    try:
        data = np.array([[float(cell) for cell in row] for row in rows[1:]])
    except ValueError:
        raise PlotError(f"{path}: a row holds a value that is not a number") from None
    if data.shape[1] != 3:
        raise PlotError(f"{path}: every row needs three values")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise PlotError(f"{path}: time is not increasing or a value is not finite")
    return data[:, 0], data[:, 1], data[:, 2]


# FIGURE FRAME

def title(figure, what, folder):
    figure.suptitle(f"{what}\n{SOURCE}, {folder}", fontsize=9)


def save(figure, out, name):
    path = out / f"{PREFIX}{name}.png"
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    return path


# PLOTS

def settling_figure(run, label, corners, out, record, signal, what, before_us=0.1):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True)
    for corner in corners:
        plot = raw_plot(run_folder(run, "settle", corner) / record)
        time = plot["time"].real
        value = plot[signal].real
        try:
            edges = find_edges(time, plot["v(src)"].real)
            if len(edges) != 2:
                raise PlotError(f"{record} at {corner}: {len(edges)} edges, two expected")
            results = settle_edges(time, value, edges)
        except (SettlingError, RawFileError) as error:
            raise PlotError(f"{record} at {corner}: {error}") from None

        for column, result in enumerate(results):
            inside = (time >= result.edge.before - before_us * 1e-6) & (time <= result.stop)
            since = (time[inside] - result.edge.time) * 1e6
            error_percent = (value[inside] - result.final) / abs(result.step) * 100
            axes[0, column].plot(since, value[inside], color=COLORS[corner], lw=1)
            axes[1, column].plot(since, error_percent, color=COLORS[corner], lw=1,
                                 label=f"{corner}, {result.settle_us:.3f} us")

    for column, edge in enumerate(["rising edge", "falling edge"]):
        axes[0, column].set_title(edge, fontsize=9)
        axes[1, column].axhspan(-0.1, 0.1, color="0.85", label="0.1% band")
        axes[1, column].set_ylim(-0.5, 0.5)
        axes[1, column].set_xlim(-before_us / 2, SPAN_US)
        axes[1, column].set_xlabel("time from edge (us)")
        axes[1, column].legend(fontsize=7, loc="upper right")
    axes[0, 0].set_ylabel(f"{signal} (V)")
    axes[1, 0].set_ylabel("error (% of step)")
    for axis in axes.flat:
        axis.grid(True, lw=0.3)
    title(figure, what, f"{label}/spec/settle")
    figure.tight_layout()
    return save(figure, out, "settling")


def plot_settling(run, label, corners, out):
    return settling_figure(run, label, corners, out, "settle.raw", "v(hold)",
                           "Settling on the 2 pF hold capacitor, 0.65 V to 1.15 V and back")


def loop_figure(run, label, corners, out, records, what, gain_range, phase_low):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    low = None
    for corner in corners:
        folder = run_folder(run, "loop", corner)
        for record, case, style in records:
            plot = raw_plot(folder / record)
            frequency = plot["frequency"].real
            gain = plot["loop_gain"]
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style,
                               color=COLORS[corner], lw=1, label=f"{corner}, {case}")
            phase.semilogx(frequency, plot["loop_phase"].real, style, color=COLORS[corner], lw=1)
            low = frequency[0] if low is None else min(low, frequency[0])

    magnitude.axhline(0, color="0.5", lw=0.6)
    magnitude.set_ylim(*gain_range)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=6, ncol=2, loc="upper right")
    phase.axhline(-120, color="0.5", lw=0.6, ls=":")
    phase.text(1.5 * low, -116, "60 deg margin", fontsize=7, color="0.4")
    phase.set_ylim(phase_low, 10)
    phase.set_ylabel("loop phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (magnitude, phase):
        axis.grid(True, which="both", lw=0.3)
    title(figure, what, f"{label}/spec/loop")
    figure.tight_layout()
    return save(figure, out, "loop")


def plot_loop(run, label, corners, out):
    records = (("loop_closed.raw", "switch closed", "-"), ("loop_open.raw", "switch open", "--"))
    return loop_figure(run, label, corners, out, records,
                       "Loop gain of the follower at 0.9 V, sampling switch closed and open",
                       (-60, 100), -270)


def plot_gain_vs_level(run, label, corners, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in corners:
        levels, gains = gain_points(run_folder(run, "gain", corner) / "run.log")
        axis.plot(levels, gains, "o-", color=COLORS[corner], lw=1, ms=4, label=corner)
    axis.axhline(66, color="tab:red", lw=0.8, ls="--", label="66 dB limit")
    axis.set_xlabel("output level (V)")
    axis.set_ylabel("open-loop DC gain (dB)")
    axis.grid(True, lw=0.3)
    axis.legend(fontsize=7)
    title(figure, "Open-loop DC gain against output level", f"{label}/spec/gain")
    figure.tight_layout()
    return save(figure, out, "gain_vs_level")


def plot_offset(run, label, corners, out, count):
    samples = {corner: offset_samples(run, corner, count) for corner in corners}
    widest = max(np.max(np.abs(values)) for values in samples.values())
    limit = max(3.0 * np.ceil(widest / 3.0), 9.0)
    bins = np.linspace(-limit, limit, 25)
    width = bins[1] - bins[0]
    curve = np.linspace(-limit, limit, 200)

    figure, axes = plt.subplots(1, len(corners), figsize=(2.0 * len(corners) + 1, 3.4),
                                sharex=True, sharey=True, squeeze=False)
    for axis, corner in zip(axes[0], corners):
        values = samples[corner]
        sigma = np.std(values, ddof=1)
        axis.hist(values, bins=bins, color=COLORS[corner], alpha=0.7)
        limit_density = count * width * np.exp(-0.5 * (curve / 3.0) ** 2) / (3.0 * np.sqrt(2 * np.pi))
        axis.plot(curve, limit_density, color="0.4", lw=0.8, ls="--")
        axis.set_title(f"{corner}, sigma {sigma:.2f} mV", fontsize=8)
        axis.set_xlabel("offset (mV)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(True, lw=0.3)
    axes[0, 0].set_ylabel("samples", fontsize=8)
    title(figure, f"Input offset, {count} mismatch samples a corner, against a normal curve "
          f"at the 3 mV sigma limit (dashed)", f"{label}/spec/offset")
    figure.tight_layout()
    return save(figure, out, "offset")


def plot_noise(run, label, corners, out):
    figure, axis = plt.subplots(figsize=(6, 4))
    for corner in corners:
        folder = run_folder(run, "noise", corner)
        plot = raw_plot(folder / "noise.raw")
        total = one_figure(folder / "run.log", "noise_uvrms")
        axis.loglog(plot["frequency"].real, plot["inoise_spectrum"].real * 1e9,
                    color=COLORS[corner], lw=1, label=f"{corner}, {total:.1f} uVrms")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/sqrt(Hz))")
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7, title="10 Hz to 1 MHz", title_fontsize=7)
    title(figure, "Input-referred noise density, 1 kOhm source included", f"{label}/spec/noise")
    figure.tight_layout()
    return save(figure, out, "noise")


def plot_model(run, label, corners, out):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True)
    for corner in corners:
        time, transistor, model = model_record(run_folder(run, "model", corner) / "model_step.csv")
        for column, (edge, start, final) in enumerate(MODEL_EDGES):
            inside = (time >= edge - 0.05) & (time <= edge + SPAN_US)
            since = time[inside] - edge
            step = final - start
            axes[0, column].plot(since, transistor[inside], color=COLORS[corner], lw=1,
                                 label=f"{corner}, transistors")
            axes[0, column].plot(since, model[inside], color=COLORS[corner], lw=1, ls="--",
                                 label=f"{corner}, model")
            for values, style in ((transistor, "-"), (model, "--")):
                settled = values[inside][-1]
                axes[1, column].plot(since, (values[inside] - settled) / abs(step) * 100, style,
                                     color=COLORS[corner], lw=1)

    for column, name in enumerate(["rising edge", "falling edge"]):
        axes[0, column].set_title(name, fontsize=9)
        axes[1, column].axhspan(-0.1, 0.1, color="0.85")
        axes[1, column].set_ylim(-0.5, 0.5)
        axes[1, column].set_xlim(-0.05, SPAN_US)
        axes[1, column].set_xlabel("time from edge (us)")
    axes[0, 1].legend(fontsize=6, ncol=2, loc="upper right")
    axes[0, 0].set_ylabel("v(hold) (V)")
    axes[1, 0].set_ylabel("error (% of step)")
    for axis in axes.flat:
        axis.grid(True, lw=0.3)
    title(figure, "Model (dashed) against the transistors (solid), same corner and blocks",
          f"{label}/spec/model")
    figure.tight_layout()
    return save(figure, out, "model")


def plot_pin_settling(run, label, corners, out):
    return settling_figure(run, label, corners, out, "pin_settle.raw", "v(pad)",
                           "Settling on the pad into 5 kOhm to vdd/2 and 50 pF, 0.65 V to 1.15 V "
                           "and back", before_us=0.2)


def plot_pin_loop(run, label, corners, out):
    records = (("pin_loop.raw", "RL 5 kOhm", "-"), ("pin_loop_open.raw", "RL open", "--"))
    return loop_figure(run, label, corners, out, records,
                       "Loop gain of the follower, pad at 0.9 V, CL 50 pF, RL 5 kOhm and open",
                       (-60, 140), -300)


PLOTS = {
    "settling": plot_settling,
    "loop": plot_loop,
    "gain_vs_level": plot_gain_vs_level,
    "offset": plot_offset,
    "noise": plot_noise,
    "model": plot_model,
    "pin_settling": plot_pin_settling,
    "pin_loop": plot_pin_loop,
}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's PNG plots from a signoff sim run folder.")
    parser.add_argument("run", help="the --out folder of signoff sim, holding spec/BENCH/CORNER")
    parser.add_argument("out", help="folder for the PNG files")
    parser.add_argument("--plots", nargs="+", choices=list(PLOTS), default=list(PLOTS)[:6],
                        help="plots to make (default: the six of the buffer)")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners")
    parser.add_argument("--offset-samples", type=int, default=40, help="mismatch samples a corner")
    parser.add_argument("--prefix", default="", help="prefix of the PNG names, e.g. lp_")
    parser.add_argument("--span", type=float, default=0.8, help="us after each edge in the settling plots")
    parser.add_argument("--schematic", action="store_true",
                        help="the run simulated schematics only, as the pin variant's does")
    arguments = parser.parse_args(argv)
    global PREFIX, SPAN_US, SOURCE
    PREFIX, SPAN_US = arguments.prefix, arguments.span
    if arguments.schematic:
        SOURCE = "schematic"

    run = Path(arguments.run)
    out = Path(arguments.out)
    corners = [corner for corner in arguments.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in COLORS]
    if unknown or not corners:
        parser.error(f"corners must be among {', '.join(CORNERS)}")
    label = arguments.run.rstrip("/")
    try:
        if not arguments.schematic:
            check_extracted(run)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    failed = 0
    for name in dict.fromkeys(arguments.plots):
        extra = {"count": arguments.offset_samples} if name == "offset" else {}
        try:
            path = PLOTS[name](run, label, corners, out, **extra)
        except (PlotError, RawFileError, SettlingError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            failed += 1
            continue
        print(f"plots: {name}: {path}, {path.stat().st_size // 1024} kB")
    if failed:
        print(f"plots: {failed} of {len(set(arguments.plots))} plots failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
