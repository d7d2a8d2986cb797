from functools import partial
import math
from pathlib import Path

import numpy as np
import pytest

from helpers import run_module
from measure.sampling import sample_windows, sampled, transitions, wake
from measure.settling import SettlingError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
STEP = 1e-10
VDD = 1.8


def logic(time, rises, falls, start_high=False, edge=1e-9):
    """A rail-to-rail waveform with linear edges of the given length."""
    points = [(time[0], VDD if start_high else 0.0)]
    for instant, rising in sorted([(t, True) for t in rises] + [(t, False) for t in falls]):
        before = 0.0 if rising else VDD
        points += [(instant - edge / 2, before), (instant + edge / 2, VDD - before)]
    points.append((time[-1], points[-1][1]))
    return np.interp(time, *zip(*points))


def pole(time, start, initial, final, tau):
    value = np.full_like(time, initial)
    after = time >= start
    value[after] = final - (final - initial) * np.exp(-(time[after] - start) / tau)
    return value


def write_ascii_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: sampling case", "Date: none", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}"
              for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        lines.append(f" {point}\t{vectors[names[0]][point]:.12e}")
        lines += [f"\t{vectors[name][point]:.12e}" for name in names[1:]]
    path.write_text("\n".join(lines) + "\n")


run_sampling = partial(run_module, "measure.sampling")


def conversion_record(taus=(40e-9, 80e-9)):
    """Wake at 1 us, then two sampling phases whose capacitor settles with the given poles."""
    time = np.arange(0, 12e-6, 2e-9)
    enable = logic(time, [1e-6], [])
    switch = logic(time, [6e-6, 9e-6], [4e-6, 8e-6, 11e-6], start_high=True)
    out = pole(time, 1e-6, 0.2, 0.65, 100e-9)
    out = np.where(time >= 5e-6, pole(time, 5e-6, 0.65, 1.15, 20e-9), out)
    out = np.where(time >= 7e-6, pole(time, 7e-6, 1.15, 0.9, 20e-9), out)
    hold = out.copy()
    hold = np.where((time >= 4e-6) & (time < 6e-6), 0.65, hold)
    hold = np.where(time >= 6e-6, pole(time, 6e-6, 0.65, 1.15, taus[0]), hold)
    hold = np.where((time >= 8e-6) & (time < 9e-6), 1.15, hold)
    hold = np.where(time >= 9e-6, pole(time, 9e-6, 1.15, 0.9, taus[1]), hold)
    return {"time": time, "v(hold)": hold, "v(out)": out, "v(sw)": switch, "v(en)": enable}


# LOGIC EDGES

def test_transitions_at_half_swing_and_departure():
    time = np.arange(0, 4e-6, STEP)
    switch = logic(time, [1e-6], [3e-6], edge=2e-9)
    rising, falling = transitions(time, switch)
    assert rising == pytest.approx([1e-6], abs=1e-11)
    assert falling == pytest.approx([3e-6], abs=1e-11)

    rising, falling = transitions(time, switch, departures=True)
    assert rising[0] == pytest.approx(1e-6 - 1e-9, abs=1e-10)
    assert falling[0] == pytest.approx(3e-6 - 1e-9, abs=1e-10)


def test_windows_pair_each_close_with_the_next_open():
    time = np.arange(0, 10e-6, 1e-9)
    switch = logic(time, [2e-6, 6e-6], [4e-6, 9e-6])
    windows = sample_windows(time, switch)
    assert [close for close, _ in windows] == pytest.approx([2e-6, 6e-6], abs=1e-10)
    assert [release for _, release in windows] == pytest.approx([4e-6 - 5e-10, 9e-6 - 5e-10],
                                                               abs=2e-9)


def test_switch_that_never_moves_fails():
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(SettlingError, match="never changes"):
        transitions(time, np.full_like(time, VDD))


# WAKE

def test_wake_band_is_a_fraction_of_the_final_value():
    # From 0.2 V to 0.65 V the band is 0.65 mV, so the answer is tau ln(0.45 / 0.65e-3),
    # not the tau ln(1000) that a band of 0.1% of the step would give.
    tau = 100e-9
    time = np.arange(0, 5e-6, STEP)
    enable = logic(time, [1e-6], [])
    out = pole(time, 1e-6, 0.2, 0.65, tau)
    result = wake(time, out, enable, 4e-6)
    assert result.settle_us == pytest.approx(tau * math.log(0.45 / 0.65e-3) * 1e6, rel=0.01)
    assert result.final == pytest.approx(0.65, abs=1e-6)


def test_wake_needs_one_enable_edge():
    time = np.arange(0, 5e-6, STEP)
    enable = logic(time, [1e-6, 3e-6], [2e-6])
    with pytest.raises(SettlingError, match="rises 2 times"):
        wake(time, pole(time, 1e-6, 0.2, 0.65, 100e-9), enable, 4e-6)


def test_output_still_moving_at_the_end_of_wake_fails():
    time = np.arange(0, 3e-6, STEP)
    enable = logic(time, [1e-6], [])
    with pytest.raises(SettlingError, match="did not settle"):
        wake(time, pole(time, 1e-6, 0.0, 0.65, 1e-6), enable, 2.9e-6)


# SAMPLING PHASES

@pytest.mark.parametrize("taus", [(40e-9, 80e-9), (80e-9, 40e-9)])
def test_each_phase_settles_in_its_own_time(taus):
    record = conversion_record(taus)
    windows = sample_windows(record["time"], record["v(sw)"])
    results = sampled(record["time"], record["v(hold)"], windows)

    assert [r.polarity for r in results] == ["rising", "falling"]
    sizes = [0.5, 0.25]
    for result, tau, size in zip(results, taus, sizes):
        expected = tau * math.log(size / (1e-3 * size)) * 1e6
        assert result.settle_us == pytest.approx(expected, rel=0.02)


# COMMAND LINE

def test_command_line_prints_wake_and_every_sample(tmp_path):
    raw = tmp_path / "conversion.raw"
    write_ascii_raw(raw, conversion_record((40e-9, 80e-9)))
    done = run_sampling(raw, "--samples", "2")
    assert done.returncode == 0, done.stderr

    figures = [line.split(" = ") for line in done.stdout.splitlines() if " = " in line]
    assert [name for name, _ in figures] == ["wake_us", "settle_us", "settle_us"]
    wake_us, first, second = (float(value) for _, value in figures)
    assert wake_us == pytest.approx(0.1 * math.log(0.45 / 0.65e-3), rel=0.02)
    assert first == pytest.approx(0.04 * math.log(1000), rel=0.02)
    assert second == pytest.approx(0.08 * math.log(1000), rel=0.02)


def test_command_line_refuses_a_wrong_sample_count(tmp_path):
    raw = tmp_path / "conversion.raw"
    write_ascii_raw(raw, conversion_record())
    done = run_sampling(raw, "--samples", "3")
    assert done.returncode == 1
    assert " = " not in done.stdout
    assert "2 sampling phases after wake, 3 expected" in done.stderr


@pytest.mark.parametrize("name", ["truncated_binary.raw", "truncated_ascii.raw",
                                  "garbled_points.raw", "no_such_file.raw"])
def test_command_line_fails_on_a_broken_raw_file(name):
    done = run_sampling(CASES / name)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("sampling: ")


def test_command_line_fails_on_a_missing_vector(tmp_path):
    raw = tmp_path / "conversion.raw"
    record = conversion_record()
    del record["v(en)"]
    write_ascii_raw(raw, record)
    done = run_sampling(raw)
    assert done.returncode == 1
    assert " = " not in done.stdout
