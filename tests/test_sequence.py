from functools import partial
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from helpers import run_module
from measure.sequence import sequence
from measure.settling import SettlingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("make_sequence_raw", CASES / "make_sequence_raw.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

run_sequence = partial(run_module, "measure.sequence")
OPTIONS = ["--edges", len(cases.TAUS), "--window", cases.PERIOD]


@pytest.fixture(scope="module")
def records(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sequence")
    cases.write_cases(folder)
    return folder


def figures(stdout):
    return [(name, float(value)) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)]


# COMMAND LINE

def test_command_line_prints_wake_every_step_and_the_worst(records):
    done = run_sequence(records / "sequence_good.raw", *OPTIONS)
    assert done.returncode == 0, done.stderr

    printed = figures(done.stdout)
    assert [name for name, _ in printed] == ["wake_us"] + ["settle_us"] * 5 + ["settle_worst_us"]
    values = [value for _, value in printed]

    # The wake band is 0.1% of the final 0.65 V, and each step's band is 0.1% of the step.
    final = cases.LEVELS[0]
    wake_us = cases.WAKE_TAU * math.log((final - cases.WAKE_START) / (1e-3 * final)) * 1e6
    assert values[0] == pytest.approx(wake_us, rel=0.01)
    settles = [tau * math.log(1000) * 1e6 for tau in cases.TAUS]
    assert values[1:6] == pytest.approx(settles, rel=0.01)
    assert values[6] == pytest.approx(max(settles), rel=0.01)


def test_raw_file_under_signoff_dir(records):
    done = run_sequence("sequence_good.raw", *OPTIONS, signoff_dir=records)
    assert done.returncode == 0, done.stderr


@pytest.mark.parametrize("name, message", [
    ("sequence_missing_edge.raw", "the stimulus holds 4 edges, 5 expected"),
    ("sequence_unsettled.raw", "edge 3 at 9.0010 us: did not settle"),
    ("sequence_short.raw", "the record ends 0.9990 us after edge 5, 2 us expected"),
])
def test_command_line_fails_on_a_broken_sequence(records, name, message):
    done = run_sequence(records / name, *OPTIONS)
    assert done.returncode == 1
    assert " = " not in done.stdout
    assert done.stderr.startswith("sequence: ")
    assert message in done.stderr


def test_more_edges_than_expected_fail(records):
    done = run_sequence(records / "sequence_good.raw", "--edges", 4, "--window", cases.PERIOD)
    assert done.returncode == 1
    assert "the stimulus holds 5 edges, 4 expected" in done.stderr


def test_steps_closer_than_the_window_fail(records):
    done = run_sequence(records / "sequence_good.raw", "--edges", 5, "--window", 3e-6)
    assert done.returncode == 1
    assert "edge 2 comes" in done.stderr


@pytest.mark.parametrize("missing", [["--edges", 5], ["--window", 2e-6]])
def test_command_line_needs_the_edge_count_and_the_window(records, missing):
    done = run_sequence(records / "sequence_good.raw", *missing)
    assert done.returncode == 1
    assert done.stdout == ""


@pytest.mark.parametrize("name", ["truncated_binary.raw", "garbled_points.raw", "no_such_file.raw"])
def test_command_line_fails_on_a_broken_raw_file(name):
    done = run_sequence(CASES / name, *OPTIONS)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("sequence: ")


# WAKE AND POLARITY

def test_enable_that_never_rises_fails():
    vectors = cases.record()
    with pytest.raises(SettlingError, match="wake: logic signal never changes"):
        sequence(vectors["time"], vectors["v(pad)"], vectors["v(src)"],
                 np.zeros_like(vectors["time"]), 5, cases.PERIOD)


def test_output_that_steps_against_the_stimulus_fails():
    vectors = cases.record()
    mirrored = 1.8 - vectors["v(pad)"]
    with pytest.raises(SettlingError, match="edge 1: the output is falling where the stimulus is rising"):
        sequence(vectors["time"], mirrored, vectors["v(src)"], vectors["v(en)"], 5, cases.PERIOD)
