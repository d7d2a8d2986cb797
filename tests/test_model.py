from dataclasses import replace
import math

import numpy as np
import pytest

from helpers import run_module, write_raw
from measure.rawfile import RawFileError
from measure.settling import Edge, measure_edge
from model import blocks
from model.bench import BenchError, transistor_edges
from model.buffer import (FoldingNodes, InputPin, ModelError, NoiseDensity, OutputNode, Ramp, Sampler,
                          StaticCurve, Step, Transconductance)

FREQUENCY = np.logspace(0, 9, 181)
S = 2j * np.pi * FREQUENCY
BAND = 1e-3


# PARTS OF A BUFFER WHOSE STEP IS KNOWN
def linear_curve(gm, final, limit=None):
    """u = gm (final - out), clipped at limit, over a wide sweep."""
    out = np.linspace(final - 1.0, final + 1.0, 401)
    current = gm * (final - out)
    if limit is not None:
        current = np.clip(current, -limit, limit)
    return StaticCurve(out=out, current=current)


def ideal_step(gm=100e-6, c_out=10e-12, pole_hz=1e12, start=0.65, final=1.15, limit=None):
    """A follower that is one pole C/gm, with every other part far out of the way."""
    return Step(
        start=start, final=final,
        transconductance=Transconductance(gm=gm, pole_hz=pole_hz, zero_hz=1e15),
        folding=FoldingNodes(current=1e-3, slope=0.05, rest=1.5, pole_left_hz=1e10, pole_right_hz=1e10,
                             floor_left=0.0, floor_right=0.0, junction=1e-15),
        output=OutputNode(conductance=1e-12, capacitance=c_out, cc=1e-15, rz=10.0),
        inn=InputPin(capacitance=0.0, tail_capacitance=1e-15, tail_resistance=10.0),
        sampler=Sampler(resistance=10.0, capacitance=1e-15, stray=0.0),
        curve=linear_curve(gm, final, limit))


def settle_of(time, value):
    return measure_edge(time, value, Edge(time=0.0), time[-1]).settle_us


# SETTLING WITH KNOWN ANSWERS
def test_single_pole_settles_in_tau_ln_1000():
    step = ideal_step()
    tau = 10e-12 / 100e-6
    predicted = step.settling(40 * tau).settle_us
    assert predicted == pytest.approx(tau * math.log(1 / BAND) * 1e6, rel=0.01)


def test_two_pole_step_matches_its_closed_form():
    gm, c_out, pole_hz = 100e-6, 10e-12, 2e6
    step = ideal_step(gm=gm, c_out=c_out, pole_hz=pole_hz)

    # T(s) = wu / (s (1 + s/wp)) closes into a second-order step
    unity, pole = gm / c_out, 2 * np.pi * pole_hz
    natural = math.sqrt(unity * pole)
    damping = pole / (2 * natural)
    assert 0.3 < damping < 0.9
    damped = natural * math.sqrt(1 - damping ** 2)
    time = np.linspace(0, 3e-6, 300001)
    closed = 1 - np.exp(-damping * natural * time) * (
        np.cos(damped * time) + damping / math.sqrt(1 - damping ** 2) * np.sin(damped * time))
    expected = settle_of(time, step.start + (step.final - step.start) * closed)

    assert step.settling(3e-6).settle_us == pytest.approx(expected, rel=0.01)


def test_slew_limited_step_matches_its_closed_form():
    gm, c_out, limit = 100e-6, 10e-12, 5e-6
    step = ideal_step(gm=gm, c_out=c_out, limit=limit)
    size = step.final - step.start
    tau = c_out / gm

    # Slew at limit/C until the error is limit/gm, then one pole down to the band
    linear = limit / gm
    expected = (size - linear) * c_out / limit + tau * math.log(linear / (BAND * size))

    result = step.settling(4e-6)
    assert result.settle_us == pytest.approx(expected * 1e6, rel=0.01)
    assert result.slew_vus == pytest.approx(limit / c_out * 1e-6, rel=0.01)
    assert step.slew_rate() == pytest.approx(limit / c_out, rel=0.01)


def test_each_edge_keeps_its_own_slew():
    rising = ideal_step(limit=5e-6)
    falling = ideal_step(start=1.15, final=0.65, limit=2.5e-6)
    fast, slow = rising.settling(4e-6), falling.settling(4e-6)
    assert fast.polarity == "rising" and slow.polarity == "falling"
    assert slow.slew_vus == pytest.approx(fast.slew_vus / 2, rel=0.02)
    assert slow.settle_us > 1.5 * fast.settle_us


def test_margins_of_a_two_pole_loop():
    gm, c_out, pole_hz = 100e-6, 10e-12, 2e6
    crossover, margin = ideal_step(gm=gm, c_out=c_out, pole_hz=pole_hz).margins()
    unity = gm / (2 * np.pi * c_out)

    # |T| = 1 where (f/fu)^2 (1 + (f/fp)^2) = 1
    expected = pole_hz * math.sqrt((math.sqrt(1 + 4 * (unity / pole_hz) ** 2) - 1) / 2)
    assert crossover == pytest.approx(expected, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(expected / pole_hz)), abs=0.5)


# FITS WITH KNOWN ANSWERS
def test_transconductance_fit_recovers_its_poles():
    folding = blocks.folding_response(45e6, 47e6)
    gm = 230e-6
    current = gm * (1 - S / (2 * np.pi * 93e6)) / (1 + S / (2 * np.pi * 25e6)) * folding(S)
    fitted = blocks.fit_transconductance(FREQUENCY, current, np.ones_like(S), folding)
    assert fitted.gm == pytest.approx(gm, rel=1e-3)
    assert fitted.pole_hz == pytest.approx(25e6, rel=0.01)
    assert fitted.zero_hz == pytest.approx(93e6, rel=0.02)


def test_transconductance_of_the_wrong_sign_fails():
    folding = blocks.folding_response(45e6, 47e6)
    current = 230e-6 / (1 + S / (2 * np.pi * 25e6)) * folding(S)
    with pytest.raises(ModelError, match="not positive"):
        blocks.fit_transconductance(FREQUENCY, -current, np.ones_like(S), folding)


def test_output_fit_recovers_cc_and_rz():
    admittance = 2e-8 + S * 30e-15 + S * 2.4e-12 / (1 + S * 4.4e3 * 2.4e-12)
    fitted = blocks.fit_output(FREQUENCY, admittance)
    assert fitted.conductance == pytest.approx(2e-8, rel=0.01)
    assert fitted.capacitance == pytest.approx(30e-15, rel=0.05)
    assert fitted.cc == pytest.approx(2.4e-12, rel=0.01)
    assert fitted.rz == pytest.approx(4.4e3, rel=0.01)


def test_output_fit_of_the_wrong_sign_fails():
    admittance = 2e-8 + S * 2.4e-12
    with pytest.raises(ModelError, match="sign"):
        blocks.fit_output(FREQUENCY, -admittance)


def test_inn_and_sampler_fits_recover_their_parts():
    pin = blocks.fit_input_pin(FREQUENCY, S * 350e-15 + S * 90e-15 / (1 + S * 1e5 * 90e-15))
    assert pin.capacitance == pytest.approx(350e-15, rel=0.01)
    assert pin.tail_capacitance == pytest.approx(90e-15, rel=0.02)
    assert pin.tail_resistance == pytest.approx(1e5, rel=0.02)

    sampler = blocks.fit_sampler(FREQUENCY, S * 17e-15 + S * 2e-12 / (1 + S * 745 * 2e-12))
    assert sampler.resistance == pytest.approx(745, rel=0.01)
    assert sampler.capacitance == pytest.approx(2e-12, rel=0.01)
    assert sampler.stray == pytest.approx(17e-15, rel=0.05)


def test_node_pole_fit_recovers_the_pole():
    ratio = 0.72 * (1 + S / (2 * np.pi * 82e6)) / (1 + S / (2 * np.pi * 45e6))
    assert blocks.fit_node_pole(FREQUENCY, ratio, np.ones_like(S)) == pytest.approx(45e6, rel=0.01)


def test_static_curve_rests_at_its_zero_and_checks_its_sign():
    out = np.linspace(0.6, 1.2, 121)
    current = np.clip(230e-6 * (1.1495 - out), -19e-6, 19e-6)
    curve, _ = blocks.static_curve(out, current, 1.15)
    assert curve.rest() == pytest.approx(1.1495, abs=1e-5)
    assert curve.limit(0.65) == pytest.approx(19e-6)
    with pytest.raises(ModelError, match="sign"):
        blocks.static_curve(out, -current, 1.15)
    with pytest.raises(ModelError, match="rests at"):
        blocks.static_curve(out, current, 0.65)


def test_folding_fit_recovers_the_cascode_law():
    out = np.linspace(0.6, 1.2, 121)
    current = np.clip(230e-6 * (1.15 - out), -19e-6, 19e-6)
    curve, _ = blocks.static_curve(out, current, 1.15)
    truth = FoldingNodes(current=2.5e-6, slope=0.05, rest=1.56, pole_left_hz=45e6, pole_right_hz=47e6,
                         floor_left=0.6, floor_right=0.6)
    fold = np.array([truth.split(value) for value in current])
    left = truth.rest + truth.slope * np.log(np.clip(1 - fold / truth.current, 1e-9, None))
    right = truth.rest + truth.slope * np.log(np.clip(1 + fold / truth.current, 1e-9, None))
    fitted = blocks.fit_folding(curve, np.maximum(left, 0.6), np.maximum(right, 0.6), 45e6, 47e6)
    assert fitted.current == pytest.approx(2.5e-6, rel=0.02)
    assert fitted.slope == pytest.approx(0.05, rel=0.02)
    assert fitted.floor_left == pytest.approx(0.6)


def test_junction_fit_recovers_the_junction_it_was_given():
    step = ideal_step(gm=230e-6, c_out=0.1e-12, limit=19e-6)
    step = replace(step, folding=FoldingNodes(current=2.5e-6, slope=0.05, rest=1.56, pole_left_hz=45e6,
                                              pole_right_hz=47e6, floor_left=0.6, floor_right=0.6,
                                              junction=60e-15),
                   output=OutputNode(conductance=1e-8, capacitance=30e-15, cc=2.4e-12, rz=4.4e3))
    ramp = Ramp(times=blocks.RAMP_TIMES, levels=(0.65, 0.65, 1.15, 1.15))
    time, _, current = step.simulate(ramp.times[-1], forced=ramp, points=2001)
    assert blocks.fit_junction(step, ramp, time, current) == pytest.approx(60e-15, rel=0.05)


def test_noise_integrates_a_flat_density_and_a_pole():
    frequency = np.logspace(1, 9, 2001)
    density = NoiseDensity(frequency=frequency, density=np.full_like(frequency, 30e-9))
    assert density.integrated() == pytest.approx(30e-9 * math.sqrt(1e6 - 10), rel=1e-3)

    # One pole at fc passes density^2 pi fc / 2, and the switch adds kT/C
    step = ideal_step()
    corner = 100e-6 / (2 * np.pi * 10e-12)
    expected = math.hypot(30e-9 * math.sqrt(math.pi * corner / 2),
                          math.sqrt(1.380649e-23 * 300.15 / 1e-15))
    assert density.sampled(step, 27.0) == pytest.approx(expected, rel=0.01)


# BLOCK RESULTS THAT MUST FAIL
def operating_point(out):
    return ("Operating Point", {"v(out)": np.array([out]), "v(inp)": np.array([out]),
                                "i(vout)": np.array([0.0])})


def test_blocks_with_a_plot_missing_fail(tmp_path):
    path = tmp_path / "blocks.raw"
    write_raw(path, [operating_point(1.15)])
    with pytest.raises(ModelError, match="holds the plots Operating Point, not"):
        blocks.read_blocks(path)


def test_blocks_with_their_edges_swapped_fail(tmp_path, monkeypatch):
    path = tmp_path / "blocks.raw"
    plots = []
    for name in blocks.PLOTS_PER_EDGE * len(blocks.EDGES) + (blocks.NOISE_PLOT,):
        plots.append((name, {"scale": np.array([0.0, 1.0]), "v(out)": np.array([0.65, 0.65])}))
    write_raw(path, plots)
    with pytest.raises(ModelError, match="rising edge's blocks ran with out at 0.6500 V, not at 1.15 V"):
        blocks.read_blocks(path)


def test_blocks_without_a_vector_fail(tmp_path):
    path = tmp_path / "blocks.raw"
    plots = [(name, {"scale": np.array([0.0, 1.0])})
             for name in blocks.PLOTS_PER_EDGE * len(blocks.EDGES) + (blocks.NOISE_PLOT,)]
    write_raw(path, plots)
    with pytest.raises(RawFileError, match="no vector 'v\\(out\\)'"):
        blocks.read_blocks(path)


def test_truncated_blocks_fail(tmp_path):
    path = tmp_path / "blocks.raw"
    write_raw(path, [operating_point(1.15), ("AC Analysis", {"frequency": FREQUENCY, "i(vout)": S})])
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        blocks.read_blocks(path)


def test_missing_blocks_fail(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        blocks.read_blocks(tmp_path / "blocks.raw")


def test_a_transistor_step_falling_first_fails(tmp_path):
    time = np.linspace(0, 8e-6, 8001)
    source = np.where((time > 2e-6) & (time < 5e-6), 0.65, 1.15)
    path = tmp_path / "settle.raw"
    write_raw(path, [("Transient Analysis", {"time": time, "v(hold)": source, "v(src)": source})])
    with pytest.raises(BenchError, match="falling, rising, not rising, falling"):
        transistor_edges(path)


# THE COMMAND
def test_bench_outside_signoff_fails():
    finished = run_module("model.bench")
    assert finished.returncode == 1
    assert "SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set" in finished.stderr
    assert "settle_error_pct" not in finished.stdout


def test_bench_with_a_failing_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".include nokit/models.spice\n")
    netlist.write_text("* empty\n")
    environment = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                   "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": tmp_path}
    finished = run_module("model.bench", environment=environment)
    assert finished.returncode == 1
    assert "ngspice failed on blocks.sp" in finished.stderr
    assert "settle_error_pct" not in finished.stdout
