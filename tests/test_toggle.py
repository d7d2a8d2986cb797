from functools import partial
import math
from pathlib import Path

import numpy as np
import pytest

from helpers import run_module, write_raw
from measure.settling import SettlingError
from measure.toggle import mode_currents, recovery

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
LEVEL = 0.9
BAND = 1e-3 * LEVEL

run_toggle = partial(run_module, "measure.toggle")


def mode_record(kicks=(5e-3, -4e-3), taus=(100e-9, 300e-9), currents=(20e-6, 6.8e-6)):
    """lp rises at 5 us and falls at 15 us. After each edge the output is kicked off 0.9 V and
    decays back with its own pole, and the supply source carries the current of the mode."""
    time = np.arange(0, 25e-6, 2e-9)
    mode = np.interp(time, [0, 5e-6, 5.001e-6, 15e-6, 15.001e-6, 25e-6], [0, 0, VDD, VDD, 0, 0])
    out = np.full_like(time, LEVEL)
    for edge, kick, tau in zip((5.0005e-6, 15.0005e-6), kicks, taus):
        after = time >= edge
        out[after] += kick * np.exp(-(time[after] - edge) / tau)
    high = (time > 5.0005e-6) & (time < 15.0005e-6)
    supply = -np.where(high, currents[1], currents[0])
    return {"time": time, "v(hold)": out, "v(lp)": mode, "i(vdd)": supply}


def figures(stdout):
    return [(name, float(value)) for name, value in
            (line.split(" = ") for line in stdout.splitlines() if " = " in line)]


# RECOVERY

@pytest.mark.parametrize("taus", [(100e-9, 300e-9), (300e-9, 100e-9)])
def test_each_edge_recovers_in_its_own_time(taus):
    record = mode_record(taus=taus)
    time, out = record["time"], record["v(hold)"]
    rising, _, _ = recovery(time, out, 5.0005e-6, 15e-6)
    falling, _, _ = recovery(time, out, 15.0005e-6, 25e-6 - 2e-9)
    assert rising == pytest.approx(taus[0] * math.log(5e-3 / BAND) * 1e6, rel=0.01)
    assert falling == pytest.approx(taus[1] * math.log(4e-3 / BAND) * 1e6, rel=0.01)


def test_output_that_stays_in_the_band_recovers_at_once():
    record = mode_record(kicks=(0.5e-3, -0.3e-3))
    recovered, deviation, final = recovery(record["time"], record["v(hold)"], 5.0005e-6, 15e-6)
    assert recovered == 0.0
    assert deviation == pytest.approx(0.5e-3, rel=0.02)
    assert final == pytest.approx(LEVEL, abs=1e-6)


def test_output_still_away_at_the_end_of_its_window_fails():
    record = mode_record(kicks=(50e-3, -4e-3), taus=(5e-6, 100e-9))
    with pytest.raises(SettlingError, match="did not come back"):
        recovery(record["time"], record["v(hold)"], 5.0005e-6, 15e-6)


def test_mode_currents_follow_the_pin():
    record = mode_record()
    departures = [5e-6, 15e-6]
    low, high = mode_currents(record["time"], record["i(vdd)"], record["v(lp)"], departures)
    assert low == pytest.approx([20e-6, 20e-6])
    assert high == pytest.approx([6.8e-6])


# COMMAND LINE

def test_command_line_prints_both_edges_and_both_modes(tmp_path):
    raw = tmp_path / "toggle.raw"
    write_raw(raw, [("Transient Analysis", mode_record())])
    done = run_toggle(raw)
    assert done.returncode == 0, done.stderr
    printed = figures(done.stdout)
    assert [name for name, _ in printed] == ["toggle_us", "toggle_us", "iq_main_ua", "iq_lp_ua"]
    assert printed[0][1] == pytest.approx(0.1 * math.log(5e-3 / BAND), rel=0.01)
    assert printed[1][1] == pytest.approx(0.3 * math.log(4e-3 / BAND), rel=0.01)
    assert printed[2][1] == pytest.approx(20.0)
    assert printed[3][1] == pytest.approx(6.8)


def test_a_mode_pin_that_changes_nothing_fails(tmp_path):
    raw = tmp_path / "toggle.raw"
    write_raw(raw, [("Transient Analysis", mode_record(currents=(20e-6, 19e-6)))])
    done = run_toggle(raw)
    assert done.returncode == 1
    assert " = " not in done.stdout
    assert "did not change the mode" in done.stderr


def test_a_supply_current_of_the_wrong_sign_fails(tmp_path):
    raw = tmp_path / "toggle.raw"
    record = mode_record()
    record["i(vdd)"] = -record["i(vdd)"]
    write_raw(raw, [("Transient Analysis", record)])
    done = run_toggle(raw)
    assert done.returncode == 1
    assert "wrong sign" in done.stderr


def test_a_mode_pin_that_never_falls_fails(tmp_path):
    raw = tmp_path / "toggle.raw"
    record = mode_record()
    record["v(lp)"] = np.where(record["time"] > 5e-6, VDD, 0.0)
    write_raw(raw, [("Transient Analysis", record)])
    done = run_toggle(raw)
    assert done.returncode == 1
    assert "must rise and fall" in done.stderr


def test_a_missing_vector_fails(tmp_path):
    raw = tmp_path / "toggle.raw"
    record = mode_record()
    del record["i(vdd)"]
    write_raw(raw, [("Transient Analysis", record)])
    done = run_toggle(raw)
    assert done.returncode == 1
    assert done.stdout == ""


@pytest.mark.parametrize("name", ["truncated_binary.raw", "garbled_points.raw", "no_such_file.raw"])
def test_a_broken_raw_file_fails(name):
    done = run_toggle(CASES / name)
    assert done.returncode == 1
    assert done.stdout == ""
    assert done.stderr.startswith("toggle: ")
