from functools import partial
from pathlib import Path

import numpy as np
import pytest

from helpers import run_module
from measure.rawfile import RawFileError, read_plots, read_raw

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TAU = 100e-9            # rc_step.sp, 1 kOhm and 100 pF
RISING_EDGE = 1.0005e-6


run_settle = partial(run_module, "measure.settle")


# NGSPICE FILES

@pytest.mark.parametrize("name", ["rc_step_binary.raw", "rc_step_ascii.raw"])
def test_rc_step_follows_its_time_constant(name):
    plot = read_raw(CASES / name)
    assert plot.plotname == "Transient Analysis"
    assert plot.names == ["time", "v(out)", "v(in)"]

    time = plot["time"]
    output = plot["v(out)"]
    assert len(time) == 531
    assert time[0] == 0 and time[-1] == pytest.approx(5e-6)
    assert np.all(np.diff(time) > 0)
    assert plot["v(in)"].min() == pytest.approx(0.65)
    assert plot["v(in)"].max() == pytest.approx(1.15)

    rising = (time > 1.01e-6) & (time < 2.99e-6)
    expected = 0.65 + 0.5 * (1 - np.exp(-(time[rising] - RISING_EDGE) / TAU))
    assert np.max(np.abs(output[rising] - expected)) < 0.5e-3


def test_ascii_and_binary_hold_the_same_data():
    binary = read_raw(CASES / "rc_step_binary.raw")
    ascii_plot = read_raw(CASES / "rc_step_ascii.raw")
    assert ascii_plot.names == binary.names
    for name in binary.names:
        assert np.allclose(ascii_plot[name], binary[name], rtol=1e-13, atol=1e-20)


def test_names_are_case_insensitive_with_or_without_v():
    plot = read_raw(CASES / "rc_step_binary.raw")
    for name in ("v(out)", "V(OUT)", "out", "Out"):
        assert name in plot
        assert np.array_equal(plot[name], plot["v(out)"])
    assert "TIME" in plot
    assert "v(hold)" not in plot


def test_missing_vector_names_the_file_and_vector():
    plot = read_raw(CASES / "rc_step_binary.raw")
    with pytest.raises(RawFileError, match=r"rc_step_binary\.raw.*'v\(hold\)'"):
        plot["v(hold)"]


def test_ac_plot_is_complex():
    plot = read_raw(CASES / "rc_ac_binary.raw")
    assert plot.plotname == "AC Analysis"
    frequency = plot["frequency"].real
    response = plot["v(out)"]
    assert len(frequency) == 41
    assert np.iscomplexobj(response)
    assert np.allclose(response, 1 / (1 + 2j * np.pi * frequency * TAU), rtol=1e-6)
    assert len(read_plots(CASES / "rc_ac_binary.raw")) == 1


# BROKEN FILES

BROKEN = [
    ("truncated_binary.raw", r"truncated, \d+ data bytes of 12744 for 531 points"),
    ("truncated_ascii.raw", r"truncated, \d+ complete points of 531"),
    ("truncated_ascii_last_value.raw", r"truncated inside the last value"),
    ("garbled_points.raw", r"'no\. points' is '5x1', not a positive count"),
    ("garbled_no_variables.raw", r"header has no 'no\. variables' line"),
    ("garbled_flags.raw", r"unsupported flags 'real forward'"),
    ("garbled_no_binary_section.raw", r"Binary: or Values:"),
    ("missing.raw", r"cannot read raw file"),
]


def test_missing_case_is_absent():
    assert not (CASES / "missing.raw").exists()


@pytest.mark.parametrize("name, message", BROKEN)
def test_broken_file_raises(name, message):
    with pytest.raises(RawFileError, match=message) as caught:
        read_raw(CASES / name)
    assert name in str(caught.value)


@pytest.mark.parametrize("name, message", BROKEN)
def test_command_line_fails_on_broken_file(name, message):
    result = run_settle(CASES / name, "v(out)", "v(in)")
    assert result.returncode == 1
    assert "settle_us" not in result.stdout and "slew_vus" not in result.stdout
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and name in lines[0]


@pytest.mark.parametrize("name", [name for name, _ in BROKEN])
def test_command_line_fails_on_broken_file_in_signoff_dir(name):
    result = run_settle(name, "v(out)", "v(in)", signoff_dir=CASES)
    assert result.returncode == 1
    assert result.stdout == ""
