from functools import partial
import math
from pathlib import Path

import numpy as np
import pytest

from helpers import run_module, write_raw
from measure.settling import Edge, SettlingError, find_edges, measure_edge, settle_edges, worst, band_exit

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STEP = 1e-10            # sample spacing of the synthetic records, s
EDGE_TIME = 1e-9        # stimulus edges


def response(time, start, initial, final, slew=None, tau=100e-9):
    """Slew-limited ramp at slew (V/s) into a single-pole tail, or a single pole alone."""
    step = final - initial
    size = abs(step)
    direction = math.copysign(1.0, step)
    elapsed = time - start
    value = np.full_like(time, initial)
    after = elapsed >= 0
    if slew is None or slew * tau >= size:
        value[after] = final - step * np.exp(-elapsed[after] / tau)
        return value
    ramp_end = (size - slew * tau) / slew
    ramp = after & (elapsed < ramp_end)
    tail = elapsed >= ramp_end
    value[ramp] = initial + direction * slew * elapsed[ramp]
    value[tail] = final - direction * slew * tau * np.exp(-(elapsed[tail] - ramp_end) / tau)
    return value


def reach_time(size, fraction, slew=None, tau=100e-9):
    """Time from the edge until the response is within (1 - fraction) of the step."""
    remaining = (1 - fraction) * size
    if slew is None or slew * tau >= size:
        return tau * math.log(size / remaining)
    ramp_end = (size - slew * tau) / slew
    if fraction * size <= size - slew * tau:
        return fraction * size / slew
    return ramp_end + tau * math.log(slew * tau / remaining)


def expected(size, slew=None, tau=100e-9):
    settle_us = reach_time(size, 0.999, slew, tau) * 1e6
    rise = reach_time(size, 0.8, slew, tau) - reach_time(size, 0.2, slew, tau)
    return settle_us, 0.6 * size / rise * 1e-6


def stimulus(time, levels, edges):
    points_time = [time[0]]
    points_value = [levels[0]]
    for edge, before, after in zip(edges, levels, levels[1:]):
        points_time += [edge - EDGE_TIME / 2, edge + EDGE_TIME / 2]
        points_value += [before, after]
    return np.interp(time, points_time + [time[-1]], points_value + [levels[-1]])


# SINGLE EDGE

@pytest.mark.parametrize("initial, final", [(0.65, 1.15), (1.15, 0.65)])
def test_single_pole_settles_in_tau_ln_1000(initial, final):
    tau = 100e-9
    time = np.arange(0, 4e-6, STEP)
    value = response(time, 1e-6, initial, final, tau=tau)

    (result,) = settle_edges(time, value, [1e-6])
    assert result.settle_us == pytest.approx(tau * math.log(1000) * 1e6, rel=0.01)
    assert result.slew_vus == pytest.approx(0.6 * 0.5 / (tau * math.log(4)) * 1e-6, rel=0.01)
    assert result.polarity == ("rising" if final > initial else "falling")
    assert result.step == pytest.approx(final - initial, rel=1e-6)


def test_slew_limited_ramp_then_single_pole():
    slew, tau = 5e6, 15e-9
    time = np.arange(0, 3e-6, STEP)
    value = response(time, 1e-6, 0.65, 1.15, slew=slew, tau=tau)

    (result,) = settle_edges(time, value, [1e-6])
    settle_us, slew_vus = expected(0.5, slew, tau)
    assert slew_vus == pytest.approx(5.0)
    assert settle_us == pytest.approx(0.085 + 0.015 * math.log(150))
    assert result.settle_us == pytest.approx(settle_us, rel=0.01)
    assert result.slew_vus == pytest.approx(slew_vus, rel=0.01)


# TWO EDGES, BOTH ORDERS

# The rising edge slews slowly and settles fast, the falling edge the other way
# round, so a worst-of taken from one edge fails.
SHAPES = {"rising": dict(slew=3e6, tau=5e-9), "falling": dict(slew=None, tau=60e-9)}


def two_edge_record(levels):
    edges = [2e-6, 5e-6]
    time = np.arange(0, 8e-6, STEP)
    value = np.full_like(time, levels[0])
    for index, edge in enumerate(edges):
        polarity = "rising" if levels[index + 1] > levels[index] else "falling"
        window = time >= edge
        value[window] = response(time[window], edge, levels[index], levels[index + 1],
                                 **SHAPES[polarity])
    return time, value, stimulus(time, levels, edges), edges


@pytest.mark.parametrize("levels, order", [((0.65, 1.15, 0.65), ("rising", "falling")),
                                           ((1.15, 0.65, 1.15), ("falling", "rising"))])
def test_two_edges_keep_their_order_and_figures(levels, order):
    time, value, source, edge_times = two_edge_record(levels)

    edges = find_edges(time, source)
    assert [edge.polarity for edge in edges] == list(order)
    assert [edge.time for edge in edges] == pytest.approx(edge_times, abs=1e-11)

    results = settle_edges(time, value, edges)
    assert [result.polarity for result in results] == list(order)
    for result, polarity in zip(results, order):
        settle_us, slew_vus = expected(0.5, **SHAPES[polarity])
        assert result.settle_us == pytest.approx(settle_us, rel=0.01)
        assert result.slew_vus == pytest.approx(slew_vus, rel=0.01)

    settle_falling, slew_falling = expected(0.5, **SHAPES["falling"])
    settle_rising, slew_rising = expected(0.5, **SHAPES["rising"])
    assert settle_falling > 2.2 * settle_rising and slew_falling > 1.15 * slew_rising
    worst_settle, worst_slew = worst(results)
    assert worst_settle == pytest.approx(settle_falling, rel=0.01)
    assert worst_slew == pytest.approx(slew_rising, rel=0.01)


@pytest.mark.parametrize("levels", [(0.65, 1.15, 0.65), (1.15, 0.65, 1.15)])
def test_selected_edge_keeps_its_window(levels):
    time, value, source, edge_times = two_edge_record(levels)
    edges = find_edges(time, source)
    both = settle_edges(time, value, edges)

    (second,) = settle_edges(time, value, edges, select=[1])
    assert second == both[1]
    (first,) = settle_edges(time, value, edges, select=[0])
    assert first == both[0]
    assert first.stop == pytest.approx(edge_times[1] - EDGE_TIME / 2)


@pytest.mark.parametrize("levels", [(0.65, 1.15, 0.65), (1.15, 0.65, 1.15)])
def test_given_edge_times_match_found_edges(levels):
    time, value, source, edge_times = two_edge_record(levels)
    found = settle_edges(time, value, find_edges(time, source))
    given = settle_edges(time, value, edge_times)
    for a, b in zip(found, given):
        assert b.settle_us == pytest.approx(a.settle_us, rel=0.01)
        assert b.slew_vus == pytest.approx(a.slew_vus, rel=0.01)
        assert b.polarity == a.polarity
        assert b.edge.polarity == ""


def test_small_steps_are_not_edges():
    time = np.arange(0, 6e-6, STEP)
    source = stimulus(time, [0.65, 0.70, 1.15], [1e-6, 3e-6])
    assert [edge.time for edge in find_edges(time, source)] == pytest.approx([3e-6], abs=1e-11)
    assert len(find_edges(time, source, min_step=0.01)) == 2


# RECORDS THAT DO NOT SETTLE

def test_slow_pole_does_not_settle():
    time = np.arange(0, 4e-6, STEP)
    value = response(time, 1e-6, 0.65, 1.15, tau=1e-6)
    with pytest.raises(SettlingError, match="did not settle"):
        settle_edges(time, value, [1e-6])


def test_pole_slightly_slower_than_the_window_fails():
    # 0.45 us times ln(1000) is 3.1 us, just past the 3 us window.
    time = np.arange(0, 4e-6, STEP)
    value = response(time, 1e-6, 0.65, 1.15, tau=0.45e-6)
    with pytest.raises(SettlingError, match="did not settle"):
        settle_edges(time, value, [1e-6])


def test_drift_in_the_last_tenth_of_the_window_fails():
    time = np.arange(0, 4e-6, STEP)
    value = response(time, 1e-6, 0.65, 1.15, tau=50e-9)
    value += np.clip(time - 3.75e-6, 0, None) * 3e-3 / 0.25e-6
    with pytest.raises(SettlingError, match="first 90%"):
        settle_edges(time, value, [1e-6])


def test_ringing_record_does_not_settle():
    time = np.arange(0, 4e-6, STEP)
    value = response(time, 1e-6, 0.65, 1.15, tau=50e-9) + 2e-3 * np.sin(2 * np.pi * time / 100e-9)
    with pytest.raises(SettlingError, match="did not settle"):
        settle_edges(time, value, [1e-6])


def test_second_edge_that_does_not_settle_fails_the_whole_record():
    time = np.arange(0, 8e-6, STEP)
    value = response(time, 2e-6, 0.65, 1.15, tau=50e-9)
    late = time >= 5e-6
    value[late] = response(time[late], 5e-6, 1.15, 0.65, tau=1e-6)
    with pytest.raises(SettlingError, match="edge 2"):
        settle_edges(time, value, [2e-6, 5e-6])


# BAD ARGUMENTS

def test_bad_windows_and_edges_raise():
    time = np.arange(0, 4e-6, STEP)
    value = response(time, 1e-6, 0.65, 1.15)
    with pytest.raises(SettlingError, match="no edges"):
        settle_edges(time, value, [])
    with pytest.raises(SettlingError, match="not inside the record"):
        settle_edges(time, value, [5e-6])
    with pytest.raises(SettlingError, match="selected"):
        settle_edges(time, value, [1e-6], select=[1])
    with pytest.raises(SettlingError, match="too small"):
        measure_edge(time, np.full_like(time, 0.9), Edge(1e-6), 3e-6)
    with pytest.raises(SettlingError, match="no results"):
        worst([])


# COMMAND LINE

run_settle = partial(run_module, "measure.settle")


def figures(stdout, name):
    return [float(line.split(" = ")[1]) for line in stdout.splitlines() if line.startswith(f"{name} = ")]


@pytest.mark.parametrize("name", ["rc_step_binary.raw", "rc_step_ascii.raw"])
def test_command_line_on_rc_step(name):
    result = run_settle(name, "v(out)", "v(in)", "--edges", "2", signoff_dir=CASES)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 8
    assert lines[0].startswith("edge 1 rising at 1.0005 us") and " = " not in lines[0]
    assert lines[3].startswith("edge 2 falling at 3.0005 us") and " = " not in lines[3]

    tau = 100e-9
    assert figures(result.stdout, "settle_us") == pytest.approx([tau * math.log(1000) * 1e6] * 2, rel=0.01)
    assert figures(result.stdout, "slew_vus") == pytest.approx([0.3 / (tau * math.log(4)) * 1e-6] * 2, rel=0.01)
    assert figures(result.stdout, "settle_worst_us") == pytest.approx([tau * math.log(1000) * 1e6], rel=0.01)
    assert figures(result.stdout, "slew_worst_vus") == pytest.approx([0.3 / (tau * math.log(4)) * 1e-6], rel=0.01)


@pytest.mark.parametrize("levels", [(0.65, 1.15, 0.65), (1.15, 0.65, 1.15)])
def test_command_line_prints_one_worst_figure_a_run(tmp_path, levels):
    time, value, source, _ = two_edge_record(levels)
    write_raw(tmp_path / "two_edges.raw", [("Transient Analysis", {"time": time, "v(hold)": value, "v(src)": source})])

    result = run_settle("two_edges.raw", "v(hold)", "v(src)", "--edges", "2", signoff_dir=tmp_path)
    assert result.returncode == 0, result.stderr
    settle_falling, _ = expected(0.5, **SHAPES["falling"])
    _, slew_rising = expected(0.5, **SHAPES["rising"])
    assert figures(result.stdout, "settle_worst_us") == pytest.approx([settle_falling], rel=0.01)
    assert figures(result.stdout, "slew_worst_vus") == pytest.approx([slew_rising], rel=0.01)


@pytest.mark.parametrize("arguments, message", [
    (["rc_slow_binary.raw", "v(out)", "v(in)"], "did not settle"),
    (["rc_step_binary.raw", "v(out)", "v(in)", "--edges", "3"], "2 edges, 3 expected"),
    (["rc_step_binary.raw", "v(hold)", "v(in)"], "no vector 'v(hold)'"),
    (["rc_step_binary.raw", "v(out)", "v(in)", "--inverting"], "rising where v(in) is rising"),
    (["rc_step_binary.raw", "v(out)", "v(in)", "--min-step", "1"], "no step above"),
    (["rc_step_binary.raw", "v(out)"], "arguments are required"),
])
def test_command_line_fails_without_figures(arguments, message):
    result = run_settle(*arguments, signoff_dir=CASES)
    assert result.returncode == 1
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]


# BAND EXIT

def test_band_exit_interpolates_the_last_crossing_and_flags_both_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([1.0, 0.6, 0.2, 0.05, 0.0])
    assert band_exit(time, value, 0.0, 0.1) == pytest.approx(2.0 + (0.2 - 0.1) / 0.15)
    assert band_exit(time, value, 0.0, 1.5) is None
    assert band_exit(time, value[::-1], 0.0, 0.1) == np.inf
