"""Share of each device group in the mismatch spread of a bench's figures, on the schematic."""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

DEFAULT_CELLS = ["hawfold_input", "hawfold_mirror", "hawfold_output", "hawfold_bias"]
FIGURES = {"settle": "slew_vus", "loop": "pm_deg", "gain": "gain_db"}  # each held at nominal minus 3 sigma
MODELS_GLOBAL = Path("sky130A/libs.tech/combined/continuous/models_global.spice")
KIT_PREFIX = "sky130_fd_pr__"
HEADER = ["group", "units", "model", "w_um", "l_um", "unit_sigma_mv"]
RUN_TIMEOUT = 1800  # s, one deck and its post command

FET_MODEL = re.compile(r"^sky130_fd_pr__[np]fet_\w+$")
UNIT_SUFFIX = re.compile(r"_\d+$")
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*?)$")
ERROR_LINE = re.compile(r"^\s*error\b", re.IGNORECASE)


class SpreadError(Exception):
    pass


# NETLIST

def statements(text):
    """Each SPICE line with its continuations joined, and the lines as written."""
    found = []
    for line in text.splitlines():
        if line.startswith("+") and found:
            found[-1] = (found[-1][0] + " " + line[1:].strip(), found[-1][1] + [line])
        else:
            found.append((line, [line]))
    return found


def mos_device(line):
    """Name, model and parameters of a MOS instance of the kit, or None for any other line."""
    tokens = re.split(r";|\s\$", line, maxsplit=1)[0].split()
    if not tokens or tokens[0][0].lower() not in "xm":
        return None
    positional = []
    for token in tokens[1:]:
        if "=" in token:
            break
        positional.append(token)
    if len(positional) != 5 or not FET_MODEL.match(positional[-1].lower()):
        return None
    parameters = dict(token.lower().partition("=")[::2] for token in tokens[1 + len(positional):])
    return {"name": tokens[0], "model": positional[-1].lower(), "parameters": parameters}


def is_one(text):
    try:
        return float(text) == 1
    except ValueError:
        return False


def size(device, cell, key):
    text = device["parameters"].get(key)
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SpreadError(f"{cell}.{device['name']}: {key} = {text} is not a number in um") from None
    if not value > 0:
        raise SpreadError(f"{cell}.{device['name']}: {key} = {text}")
    return value


def groups(text, cells):
    """Groups of identical units (names that differ only by a trailing _N) in the given subcircuits."""
    wanted = {cell.lower() for cell in cells}
    found = {}
    seen = set()
    cell = None
    for line, _ in statements(text):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1:
            cell = tokens[1]
            seen.add(cell.lower())
            continue
        if keyword == ".ends":
            cell = None
            continue
        if cell is None or cell.lower() not in wanted:
            continue
        device = mos_device(line)
        if device is None:
            continue

        # The kit divides its mismatch by sqrt(mult), which a shift of one unit would not follow.
        for key in ("m", "mult", "nf"):
            if key in device["parameters"] and not is_one(device["parameters"][key]):
                raise SpreadError(f"{cell}.{device['name']}: {key} = {device['parameters'][key]} is not handled, "
                                  "so draw its units as separate instances")

        width, length = size(device, cell, "w"), size(device, cell, "l")
        name = UNIT_SUFFIX.sub("", device["name"])
        group = found.get((cell, name))
        if group is None:
            found[(cell, name)] = {"cell": cell, "name": name, "unit": device["name"], "units": 1,
                                   "model": device["model"], "w": width, "l": length}
        elif (group["model"], group["w"], group["l"]) != (device["model"], width, length):
            raise SpreadError(f"{cell}.{device['name']} is not identical to {group['unit']}, "
                              "so its group has no single unit sigma")
        else:
            group["units"] += 1

    missing = sorted(wanted - seen)
    if missing:
        raise SpreadError(f"no subcircuit {', '.join(missing)} in the cells")
    empty = sorted(wanted - {group["cell"].lower() for group in found.values()})
    if empty:
        raise SpreadError(f"subcircuit {', '.join(empty)} holds no MOS device of the kit")
    return list(found.values())


def perturbed(text, cell, unit, shift):
    """The cells with the gate of one unit lowered by shift (V) through a new source.

    Lowering the gate acts as the kit's delvto does, for either type, so a positive shift is a
    threshold rise on an nfet and a fall of |Vth| on a pfet."""
    node = f"dvth_{unit}"
    lines = []
    inside = None
    done = False
    for line, written in statements(text):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1:
            inside = tokens[1]
        elif keyword == ".ends":
            inside = None
        elif tokens and inside is not None and inside.lower() == cell.lower() and tokens[0].lower() == unit.lower():
            if done:
                raise SpreadError(f"{cell}.{unit} appears twice")
            gate = tokens[2]
            tokens[2] = node
            lines.append(" ".join(tokens))
            lines.append(f"v{node} {gate} {node} dc {shift:.6g}")
            done = True
            continue
        lines += written
    if not done:
        raise SpreadError(f"no {unit} in subcircuit {cell}")
    return "\n".join(lines) + "\n"


# MISMATCH CONSTANTS

def models_global():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpreadError("PDK_ROOT is not set, so the kit's mismatch constants cannot be read")
    path = Path(root) / MODELS_GLOBAL
    if not path.is_file():
        raise SpreadError(f"{path}: missing")
    return path


def mismatch_constants(text, models, source="models_global.spice"):
    """Threshold mismatch constant (V um) of each model, from sw_mm_vth0_<model>."""
    found = {}
    for match in re.finditer(r"\bsw_mm_vth0_(\w+)\s*=\s*(\S+)", text):
        found[match.group(1).lower()] = match.group(2)
    constants = {}
    for model in sorted(models):
        if model not in found:
            raise SpreadError(f"{source}: no sw_mm_vth0_{model}")
        try:
            value = float(found[model])
        except ValueError:
            value = math.nan
        if not (math.isfinite(value) and value > 0):
            raise SpreadError(f"{source}: sw_mm_vth0_{model} = {found[model]} is not a positive number")
        constants[model] = value
    return constants


def unit_sigma(constant, width, length):
    return constant / math.sqrt(width * length)


# FIGURES

def parse_figures(text, source):
    """Every value printed as "name = number", in order under each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SpreadError(f"{source}: {name} = {value!r} is not a number") from None
        if not math.isfinite(number):
            raise SpreadError(f"{source}: {name} = {value}")
        figures.setdefault(name, []).append(number)
    if not figures:
        raise SpreadError(f"{source}: no figure printed")
    return figures


def instance_names(figures):
    return [f"{name}[{index}]" for name, values in figures.items() for index in range(len(values))]


def flatten(figures, order):
    """The values of figures, in the order of the names of order."""
    return [value for name in order for value in figures[name]]


def check_same_figures(nominal, variant, source):
    for name, values in nominal.items():
        count = len(variant.get(name, []))
        if count != len(values):
            raise SpreadError(f"{source}: {count} values of {name}, where the nominal has {len(values)}")
    extra = sorted(set(variant) - set(nominal))
    if extra:
        raise SpreadError(f"{source}: prints {', '.join(extra)}, which the nominal does not")


# VARIANCE

def group_sigma(plus, minus, units):
    """Sigma of a figure from a group of independent units, from the runs at +/- one unit sigma."""
    return abs(plus - minus) / 2 * math.sqrt(units)


def total_sigma(sigmas):
    return math.sqrt(sum(sigma * sigma for sigma in sigmas))


def shares(sigmas):
    variance = sum(sigma * sigma for sigma in sigmas)
    if variance == 0:
        raise SpreadError("the figure moves with no group, so it has no shares")
    return [sigma * sigma / variance for sigma in sigmas]


def worst_instance(names, nominal, totals, figure):
    """Index of the instance of figure with the lowest nominal minus three sigma."""
    candidates = [index for index, name in enumerate(names) if name.startswith(f"{figure}[")]
    if not candidates:
        raise SpreadError(f"the bench prints no {figure}")
    return min(candidates, key=lambda index: nominal[index] - 3 * totals[index])


# RESULT FILE

def write_spread(path, names, nominal, rows):
    totals = [total_sigma(row["sigmas"][index] for row in rows) for index in range(len(names))]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER + names)
        writer.writerow(["nominal", "", "", "", "", ""] + [f"{value:.9g}" for value in nominal])
        for row in rows:
            writer.writerow([row["group"], row["units"], row["model"], f"{row['w']:g}", f"{row['l']:g}",
                             f"{row['unit_sigma_mv']:.6g}"] + [f"{sigma:.6g}" for sigma in row["sigmas"]])

        # The total row closes the file, so a file cut short at a line end is still caught.
        writer.writerow(["total", "", "", "", "", ""] + [f"{total:.6g}" for total in totals])
    return totals


def number(text, path, line):
    try:
        value = float(text)
    except ValueError:
        raise SpreadError(f"{path}: line {line}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise SpreadError(f"{path}: line {line}: {text}")
    return value


def read_spread(path):
    path = Path(path)
    if not path.is_file():
        raise SpreadError(f"{path}: missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0][:len(HEADER)] != HEADER or len(lines[0]) == len(HEADER):
        raise SpreadError(f"{path}: not a spread table, the header is wrong")
    names = lines[0][len(HEADER):]
    for line, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(lines[0]):
            raise SpreadError(f"{path}: line {line} has {len(fields)} fields of {len(lines[0])}, "
                              "so the file is truncated or damaged")
    if len(lines) < 4 or lines[1][0] != "nominal" or lines[-1][0] != "total":
        raise SpreadError(f"{path}: no nominal row, group row and total row, so the file is truncated")

    width = len(HEADER)
    nominal = [number(text, path, 2) for text in lines[1][width:]]
    rows = []
    for line, fields in enumerate(lines[2:-1], start=3):
        units = number(fields[1], path, line)
        if units < 1 or units != int(units):
            raise SpreadError(f"{path}: line {line}: {fields[1]} units")
        rows.append({"group": fields[0], "units": int(units), "model": fields[2],
                     "w": number(fields[3], path, line), "l": number(fields[4], path, line),
                     "unit_sigma_mv": number(fields[5], path, line),
                     "sigmas": [number(text, path, line) for text in fields[width:]]})
    totals = [number(text, path, len(lines)) for text in lines[-1][width:]]
    for index, name in enumerate(names):
        expected = total_sigma(row["sigmas"][index] for row in rows)
        if not math.isclose(totals[index], expected, rel_tol=1e-4, abs_tol=1e-12):
            raise SpreadError(f"{path}: total of {name} is {totals[index]:g}, its groups give {expected:g}")
    return {"names": names, "nominal": nominal, "rows": rows, "totals": totals}


# RUNS

def config_benches(config, seen=()):
    """The [[bench]] entries of a configuration and of the files it includes, which are rooted
    at the project, as signoff reads them."""
    with open(config, "rb") as handle:
        settings = tomllib.load(handle)
    included = settings.get("include", [])
    if isinstance(included, str):
        included = [included]
    entries = list(settings.get("bench", []))
    for name in included:
        path = Path(name)
        if path in seen:
            raise SpreadError(f"{config}: includes {name} in a loop")
        entries += config_benches(path, seen + (path,))
    return entries


def bench_post(config, bench):
    for entry in config_benches(config):
        if entry.get("name") == bench:
            if "deck" not in entry:
                raise SpreadError(f"{config}: bench {bench} has no deck, so there is no run.sp to perturb")
            return entry.get("post")
    raise SpreadError(f"{config}: no bench {bench}")


def run_nominal(signoff, config, bench, corner, folder):
    command = [signoff, "sim", str(config), bench, "--corner", corner, "--schematic", "--samples", "0",
               "-j", "1", "--out", str(folder)]
    print("$ " + " ".join(command), flush=True)
    completed = subprocess.run(command, capture_output=True, text=True)
    log = folder.parent / "nominal.log"
    log.write_text(completed.stdout + completed.stderr)

    # signoff exits 1 when a row is missed, and the deck is still good for this study.
    if completed.returncode not in (0, 1):
        raise SpreadError(f"signoff sim exited {completed.returncode}, see {log}")
    run_folder = folder / "spec" / bench / corner
    for path in (run_folder / "run.sp", run_folder / "cells.spice", run_folder / "run.log",
                 folder / "spice" / ".spiceinit"):
        if not path.is_file():
            raise SpreadError(f"{path}: missing after signoff sim, see {log}")
    return run_folder


def first_complaint(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    errors = [line for line in lines if ERROR_LINE.match(line)]
    if errors:
        return errors[0]
    return lines[-1] if lines else "no output"


def run_deck(folder, source, cells_text, post, spice_dir):
    """Rerun the deck of source in folder with other cells, then its post command; its figures."""
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(source, folder, ignore=shutil.ignore_patterns("*.raw", "*.log", "*.cmd"))
    (folder / "cells.spice").write_text(cells_text)

    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SPICE_USERINIT_DIR"] = str(spice_dir.resolve())
    try:
        simulation = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                    capture_output=True, text=True, timeout=RUN_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SpreadError(f"{folder}: ngspice ran over {RUN_TIMEOUT} s") from None
    log = simulation.stdout + simulation.stderr
    (folder / "run.log").write_text(log)
    if simulation.returncode != 0:
        raise SpreadError(f"{folder}: ngspice exited {simulation.returncode}: {first_complaint(log)}")
    if any(ERROR_LINE.match(line) for line in log.splitlines()):
        raise SpreadError(f"{folder}: ngspice: {first_complaint(log)}")
    text = simulation.stdout

    if post:
        environment["SIGNOFF_DIR"] = str(folder.resolve())
        try:
            step = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], env=environment,
                                  capture_output=True, text=True, timeout=RUN_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise SpreadError(f"{folder}: post command ran over {RUN_TIMEOUT} s") from None
        (folder / "post.log").write_text(step.stdout + step.stderr)
        if step.returncode != 0:
            raise SpreadError(f"{folder}: post command exited {step.returncode}: "
                              f"{first_complaint(step.stderr or step.stdout)}")
        text += step.stdout
    return parse_figures(text, folder)


def run_all(tasks, jobs):
    """Run every task on jobs threads; the first failure stops the rest and is raised."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(*task): key for key, task in tasks.items()}
        done, pending = wait(futures, return_when=FIRST_EXCEPTION)
        for future in done:
            if future.exception() is not None:
                for waiting in pending:
                    waiting.cancel()
                raise future.exception()
    return {key: future.result() for future, key in futures.items()}


def spread(bench, corner, out, config, cells, jobs, signoff):
    if bench not in FIGURES:
        raise SpreadError(f"no figure is named for bench {bench}; the known benches are {', '.join(FIGURES)}")
    post = bench_post(config, bench)
    models_path = models_global()

    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{bench}_{corner}.csv"
    path.unlink(missing_ok=True)
    spice_dir = out / "nominal" / "spice"
    run_folder = run_nominal(signoff, config, bench, corner, out / "nominal")
    log = (run_folder / "run.log").read_text(errors="replace")
    if post:
        post_log = run_folder / "post.log"
        if not post_log.is_file():
            raise SpreadError(f"{post_log}: missing after signoff sim")
        log += post_log.read_text(errors="replace")
    nominal = parse_figures(log, run_folder)
    if FIGURES[bench] not in nominal:
        raise SpreadError(f"{run_folder}: no {FIGURES[bench]} printed")

    cells_text = (run_folder / "cells.spice").read_text()
    found = groups(cells_text, cells)
    constants = mismatch_constants(models_path.read_text(), {group["model"] for group in found}, models_path)
    for group in found:
        group["sigma"] = unit_sigma(constants[group["model"]], group["w"], group["l"])

    # RUNS
    # The unperturbed rerun must give signoff's own figures, or the shifts are not measured
    # under the settings that signoff uses.
    variants = out / "variants"
    shutil.rmtree(variants, ignore_errors=True)
    tasks = {"reference": (run_deck, variants / "reference", run_folder, cells_text, post, spice_dir)}
    for group in found:
        for sign, label in ((1, "plus"), (-1, "minus")):
            text = perturbed(cells_text, group["cell"], group["unit"], sign * group["sigma"])
            folder = variants / f"{group['cell']}.{group['name']}.{label}"
            tasks[(group["cell"], group["name"], sign)] = (run_deck, folder, run_folder, text, post, spice_dir)
    print(f"{bench} at {corner}: {len(found)} groups, {len(tasks)} runs on {jobs} cores", flush=True)
    results = run_all(tasks, jobs)

    reference = results["reference"]
    check_same_figures(nominal, reference, variants / "reference")
    for name, values in nominal.items():
        for index, (expected, value) in enumerate(zip(values, reference[name])):
            if not math.isclose(expected, value, rel_tol=1e-6, abs_tol=1e-12):
                raise SpreadError(f"{variants / 'reference'}: {name}[{index}] = {value:g}, signoff's run "
                                  f"gives {expected:g}")

    # SIGMAS
    names = instance_names(nominal)
    rows = []
    for group in found:
        plus = results[(group["cell"], group["name"], 1)]
        minus = results[(group["cell"], group["name"], -1)]
        for label, figures in (("plus", plus), ("minus", minus)):
            check_same_figures(nominal, figures, variants / f"{group['cell']}.{group['name']}.{label}")
        rows.append({
            "group": f"{group['cell']}.{group['name']}", "units": group["units"],
            "model": group["model"].removeprefix(KIT_PREFIX), "w": group["w"], "l": group["l"],
            "unit_sigma_mv": group["sigma"] * 1e3,
            "sigmas": [group_sigma(high, low, group["units"])
                       for high, low in zip(flatten(plus, nominal), flatten(minus, nominal))],
        })
    totals = write_spread(path, names, flatten(nominal, nominal), rows)
    print(summary(bench, corner, names, flatten(nominal, nominal), totals, rows))
    print(f"written {path}")


# SUMMARY

def summary(bench, corner, names, nominal, totals, rows):
    lines = [f"{bench} at {corner}, schematic", "", f"{'figure':<20} {'nominal':>12} {'sigma':>12}"]
    for name, value, total in zip(names, nominal, totals):
        lines.append(f"{name:<20} {value:>12.5g} {total:>12.4g}")

    worst = worst_instance(names, nominal, totals, FIGURES[bench])
    fractions = shares([row["sigmas"][worst] for row in rows])
    lines += ["", f"Shares of the variance of {names[worst]}, nominal {nominal[worst]:.5g}, "
                  f"sigma {totals[worst]:.4g}, nominal - 3 sigma {nominal[worst] - 3 * totals[worst]:.5g}",
              f"{'group':<28} {'units':>5} {'model':<14} {'W/L':>9} {'unit mV':>8} {'sigma':>10} {'share':>7}"]
    for fraction, row in sorted(zip(fractions, rows), key=lambda pair: -pair[0]):
        size = f"{row['w']:g}/{row['l']:g}"
        lines.append(f"{row['group']:<28} {row['units']:>5} {row['model']:<14} {size:>9} "
                     f"{row['unit_sigma_mv']:>8.3f} {row['sigmas'][worst]:>10.4g} {100 * fraction:>6.1f}%")
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mismatch.spread", description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("corner")
    parser.add_argument("--out", required=True, type=Path, help="run folder, e.g. build/spread/settle_ss_cold")
    parser.add_argument("-j", "--jobs", type=int, default=3)
    parser.add_argument("--config", type=Path, default=Path("signoff/hawfold.toml"))
    parser.add_argument("--cells", default=",".join(DEFAULT_CELLS), help="subcircuits to perturb, with commas")
    parser.add_argument("--signoff", default=os.environ.get("SIGNOFF", "signoff"))
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("-j must be at least 1")

    try:
        spread(arguments.bench, arguments.corner, arguments.out, arguments.config,
               [cell for cell in arguments.cells.split(",") if cell], arguments.jobs, arguments.signoff)
    except (SpreadError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
