"""Write the synthetic records of the sequence tests into a folder, as ngspice binary raw files.

Usage: python3 tests/cases/make_sequence_raw.py FOLDER
"""

import sys
from pathlib import Path

import numpy as np

# An edge spans exactly one time step, so its midpoint crossing is exact.
STEP = 2e-9
EDGE = STEP
ENABLE = 1e-6
VDD = 1.8

# Wake from 0.2 V with its own pole, then a step every 2 us from 5 us on.
WAKE_START = 0.2
WAKE_TAU = 100e-9
FIRST_STEP = 5e-6
PERIOD = 2e-6
LEVELS = [0.65, 1.15, 0.65, 1.15, 0.9, 0.65]
TAUS = [40e-9, 60e-9, 40e-9, 80e-9, 50e-9]
END = FIRST_STEP + PERIOD * len(TAUS)


def edge_times():
    return [FIRST_STEP + PERIOD * index for index in range(len(TAUS))]


def stimulus(time, levels):
    points = [(0.0, levels[0])]
    for start, (before, after) in zip(edge_times(), zip(levels, levels[1:])):
        points += [(start, before), (start + EDGE, after)]
    points.append((time[-1], levels[-1]))
    return np.interp(time, *zip(*points))


def response(time, levels, taus):
    """Output that wakes from WAKE_START and follows each step with a single pole, starting at
    the middle of the edge."""
    value = np.full_like(time, WAKE_START)
    after = time >= ENABLE
    value[after] = levels[0] - (levels[0] - WAKE_START) * np.exp(-(time[after] - ENABLE) / WAKE_TAU)
    for start, (before, level), tau in zip(edge_times(), zip(levels, levels[1:]), taus):
        middle = start + EDGE / 2
        after = time >= middle
        value[after] = level - (level - before) * np.exp(-(time[after] - middle) / tau)
    return value


def enable(time):
    return np.interp(time, [0.0, ENABLE - EDGE / 2, ENABLE + EDGE / 2, time[-1]], [0.0, 0.0, VDD, VDD])


def record(levels=LEVELS, taus=TAUS, end=END):
    time = np.arange(0.0, end + STEP / 2, STEP)
    return {"time": time, "v(pad)": response(time, levels, taus),
            "v(src)": stimulus(time, levels), "v(en)": enable(time)}


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: sequence case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
               for index, name in enumerate(names)]
    header.append("Binary:")
    table = np.column_stack([np.asarray(vectors[name], dtype=float) for name in names])
    with open(path, "wb") as stream:
        stream.write(("\n".join(header) + "\n").encode())
        stream.write(table.astype("<f8").tobytes())


def cases():
    # The 0.9 V step is left out, so the stimulus holds four edges.
    missing = LEVELS[:4] + LEVELS[5:]
    slow = list(TAUS)
    slow[2] = 1e-6
    return {
        "sequence_good.raw": record(),
        "sequence_missing_edge.raw": record(levels=missing, taus=TAUS[:4]),
        "sequence_unsettled.raw": record(taus=slow),
        "sequence_short.raw": record(end=END - PERIOD + 1e-6),
    }


def write_cases(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, vectors in cases().items():
        write_raw(folder / name, vectors)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(__doc__.strip())
    write_cases(sys.argv[1])
