from dataclasses import replace
import math

import control
import numpy as np
import pytest

from helpers import run_module, write_raw
from measure.rawfile import RawFileError
from measure.settling import Edge, measure_edge
from model import blocks
from measure.rawfile import read_raw
from model.bench import BenchError, compose, read_steps, transistor_edges, y1_name
from model.buffer import (FoldingNodes, InputPin, LoadMirror, MirrorGates, ModelError, NoiseDensity,
                          OutputNode, Ramp, Sampler, StaticCurve, Step, Transconductance)
from scipy.integrate import solve_ivp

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


def fast_mirror(current, pole_hz=1e10):
    """A load mirror at rest at current, with its y1 pole at pole_hz."""
    law = LoadMirror(spec=current, knee=0.5, slope=0.05, capacitance=1.0)
    conductance = law.conductance(law.level(current))
    return replace(law, capacitance=conductance / (2 * np.pi * pole_hz))


def linear_gates(curve, folding, slope=None, rest_level=0.9, volts_per_amp=1e4):
    """g3 and g4 that move in proportion to the fold, g3 up and g4 down as the fold grows."""
    fold = np.array([folding.split(value) for value in curve.current])
    return MirrorGates(out=curve.out, left=rest_level + volts_per_amp * fold, right=rest_level - volts_per_amp * fold,
                       fold=fold, rest=curve.rest(), slope=slope)


def ideal_step(gm=100e-6, c_out=10e-12, pole_hz=1e12, start=0.65, final=1.15, limit=None):
    """A follower that is one pole C/gm, with every other part far out of the way."""
    folding = FoldingNodes(current=1e-3, slope=0.05, rest=1.5, pole_left_hz=1e10, pole_right_hz=1e10,
                           floor_left=0.0, floor_right=0.0, junction=1e-15)
    curve = linear_curve(gm, final, limit)
    return Step(
        start=start, final=final,
        transconductance=Transconductance(gm=gm, pole_hz=pole_hz, zero_hz=1e15),
        folding=folding,
        mirror=fast_mirror(1e-3),
        output=OutputNode(conductance=1e-12, capacitance=c_out, cc=1e-15, rz=10.0),
        inn=InputPin(capacitance=0.0, tail_capacitance=1e-15, tail_resistance=10.0),
        sampler=Sampler(resistance=10.0, capacitance=1e-15, stray=0.0),
        curve=curve,
        gates=linear_gates(curve, folding))


def with_curve(step, start, final, curve):
    """The step at other levels, with its gates on the new curve."""
    return replace(step, start=start, final=final, curve=curve, gates=linear_gates(curve, step.folding))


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
    folding = blocks.paths_response(45e6, 47e6)
    gm = 230e-6
    current = gm * (1 - S / (2 * np.pi * 93e6)) / (1 + S / (2 * np.pi * 25e6)) * folding(S)
    fitted = blocks.fit_transconductance(FREQUENCY, current, np.ones_like(S), folding, 45e6)
    assert fitted.gm == pytest.approx(gm, rel=1e-3)
    assert fitted.pole_hz == pytest.approx(25e6, rel=0.01)
    assert fitted.zero_hz == pytest.approx(93e6, rel=0.02)


def test_transconductance_of_the_wrong_sign_fails():
    folding = blocks.paths_response(45e6, 47e6)
    current = 230e-6 / (1 + S / (2 * np.pi * 25e6)) * folding(S)
    with pytest.raises(ModelError, match="not positive"):
        blocks.fit_transconductance(FREQUENCY, -current, np.ones_like(S), folding, 45e6)


def test_output_fit_recovers_cc_and_rz():
    admittance = 2e-8 + S * 30e-15 + S * 2.4e-12 / (1 + S * 4.4e3 * 2.4e-12)
    fitted = blocks.fit_output(FREQUENCY, admittance, switch_closed=True)
    assert fitted.conductance == pytest.approx(2e-8, rel=0.01)
    assert fitted.capacitance == pytest.approx(30e-15, rel=0.05)
    assert fitted.cc == pytest.approx(2.4e-12, rel=0.01)
    assert fitted.rz == pytest.approx(4.4e3, rel=0.01)
    assert fitted.bottom_resistance == 0.0


def bottom_plate_admittance(rz=4.7e3, rb=9.4e3, cb=0.17e-12, cc=3.1e-12):
    return 1.1e-8 + S * 45e-15 + S * cc / (1 + S * cc * (rz + rb / (1 + S * rb * cb)))


def test_output_fit_with_the_switch_open_recovers_the_bottom_plate():
    fitted = blocks.fit_output(FREQUENCY, bottom_plate_admittance(), switch_closed=False)
    assert fitted.rz == pytest.approx(4.7e3, rel=0.02)
    assert fitted.bottom_resistance == pytest.approx(9.4e3, rel=0.02)
    assert fitted.bottom_capacitance == pytest.approx(0.17e-12, rel=0.05)
    assert fitted.cc == pytest.approx(3.1e-12, rel=0.01)
    # Rz and its lp units swapped: the plate's pole moves, and the fit sees it.
    swapped = blocks.fit_output(FREQUENCY, bottom_plate_admittance(rz=9.4e3, rb=4.7e3), switch_closed=False)
    assert swapped.rz == pytest.approx(9.4e3, rel=0.02)
    assert swapped.bottom_resistance == pytest.approx(4.7e3, rel=0.02)
    # Taken as held on vss, the same plate misses the fit's limit.
    with pytest.raises(ModelError, match="output admittance fit misses"):
        blocks.fit_output(FREQUENCY, bottom_plate_admittance(), switch_closed=True)


def test_the_bottom_plate_holds_the_admittance_and_the_step():
    node = OutputNode(conductance=1.1e-8, capacitance=45e-15, cc=3.1e-12, rz=4.7e3, bottom_resistance=9.4e3,
                      bottom_capacitance=0.17e-12)
    response = control.frequency_response(node.admittance(), 2 * np.pi * FREQUENCY)
    expected = bottom_plate_admittance()
    assert np.max(np.abs(np.squeeze(response.complex) / expected - 1)) < 1e-6

    # Out stepped by 10 mV on a source: Cc charges through Rz and its lp units in series, so the
    # current decays with (rz + rb) cc, against rz cc with the switch closed.
    step = ideal_step(gm=1e-12, start=1.15, final=1.15)
    for bottom, tau in ((9.4e3, (4.7e3 + 9.4e3) * 3.1e-12), (0.0, 4.7e3 * 3.1e-12)):
        trial = replace(step, output=OutputNode(conductance=1e-12, capacitance=1e-15, cc=3.1e-12, rz=4.7e3,
                                                bottom_resistance=bottom, bottom_capacitance=1e-18 if bottom else 0.0))
        forced = Ramp(times=(0.0, 1e-10, 400e-9), levels=(1.15, 1.16, 1.16))
        time, _, given = trial.simulate(400e-9, forced=forced, points=4001)
        late = (time > 5e-9) & (time < 100e-9)
        rate = -np.polyfit(time[late], np.log(-given[late]), 1)[0]
        assert 1 / rate == pytest.approx(tau, rel=0.02)


def test_output_fit_of_the_wrong_sign_fails():
    admittance = 2e-8 + S * 2.4e-12
    for closed in (True, False):
        with pytest.raises(ModelError, match="sign"):
            blocks.fit_output(FREQUENCY, -admittance, switch_closed=closed)


def test_the_switch_is_read_from_lpb():
    def operating(gate, supply=1.8):
        return {"v(lpb)": np.array([gate]), "v(vdd)": np.array([supply])}
    assert blocks.switch_closed(operating(1.8), "blocks.raw", "rising") is True
    assert blocks.switch_closed(operating(0.0), "blocks.raw", "rising") is False
    assert blocks.switch_closed(operating(1.62, supply=1.62), "blocks.raw", "rising") is True
    for gate in (0.9, 2.5, -0.5):
        with pytest.raises(ModelError, match="neither low nor high"):
            blocks.switch_closed(operating(gate), "blocks.raw", "rising")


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


def folding_sweep(truth):
    """x1 and x2 along a static sweep that follow the cascode law of truth, common loss included."""
    out = np.linspace(0.6, 1.2, 121)
    current = np.clip(230e-6 * (1.15 - out), -19e-6, 19e-6)
    curve, _ = blocks.static_curve(out, current, 1.15)
    fold = np.array([truth.split(value) for value in current])
    loss = np.array([truth.common_loss(value) for value in fold])
    left = truth.rest + truth.slope * np.log(np.clip(1 - (fold + loss) / truth.current, 1e-9, None))
    right = truth.rest + truth.slope * np.log(np.clip(1 + (fold - loss) / truth.current, 1e-9, None))
    return curve, np.maximum(left, 0.6), np.maximum(right, 0.6)


def test_folding_fit_recovers_the_cascode_law():
    truth = FoldingNodes(current=2.5e-6, slope=0.05, rest=1.56, pole_left_hz=45e6, pole_right_hz=47e6,
                         floor_left=0.6, floor_right=0.6)
    curve, left, right = folding_sweep(truth)
    fitted = blocks.fit_folding(curve, left, right, 45e6, 47e6)
    assert fitted.current == pytest.approx(2.5e-6, rel=0.02)
    assert fitted.slope == pytest.approx(0.05, rel=0.02)
    assert fitted.floor_left == pytest.approx(0.6)
    assert fitted.loss == pytest.approx(0.0, abs=0.02)


def test_folding_fit_recovers_the_common_loss():
    for loss in (0.9, 0.3):
        truth = FoldingNodes(current=0.9e-6, slope=0.039, rest=1.376, pole_left_hz=17e6, pole_right_hz=18e6,
                             floor_left=0.6, floor_right=0.6, loss=loss)
        curve, left, right = folding_sweep(truth)
        fitted = blocks.fit_folding(curve, left, right, 17e6, 18e6)
        assert fitted.loss == pytest.approx(loss, abs=0.03)
        assert fitted.current == pytest.approx(0.9e-6, rel=0.02)
    # x1 and x2 swapped carry the fold the wrong way, which no loss can take up.
    curve, left, right = folding_sweep(replace(truth, loss=0.9))
    with pytest.raises(ModelError, match="misses x1 and x2"):
        blocks.fit_folding(curve, right, left, 17e6, 18e6)


def test_the_common_loss_leaves_u_and_vanishes_at_rest_and_at_starving():
    folding = FoldingNodes(current=1e-6, slope=0.04, rest=1.5, pole_left_hz=20e6, pole_right_hz=20e6,
                           floor_left=0.5, floor_right=0.5, loss=0.9)
    assert folding.common_loss(0.0) == 0.0
    assert folding.common_loss(1e-6) == pytest.approx(0.0, abs=1e-18)
    assert folding.common_loss(3e-6) == 0.0
    assert folding.common_loss(2e-6 / 3) == pytest.approx(0.9 * 1e-6 * 4 / 27)
    assert folding.common_loss(-2e-6 / 3) == folding.common_loss(2e-6 / 3)
    # Both sides lose the same, so their difference is still 2a. Each node at the level that
    # passes its own current is at rest.
    fold = 0.4e-6
    loss = folding.common_loss(fold)
    left = folding.rest + folding.slope * np.log((1e-6 - fold - loss) / 1e-6)
    right = folding.rest + folding.slope * np.log((1e-6 + fold - loss) / 1e-6)
    left_rate, right_rate, left_passed, right_passed = folding.rates(fold, fold, left, right)
    assert left_rate == pytest.approx(0.0, abs=1e-3) and right_rate == pytest.approx(0.0, abs=1e-3)
    assert right_passed - left_passed == pytest.approx(2 * fold, rel=1e-9)
    assert right_passed + left_passed == pytest.approx(2e-6 - 2 * loss, rel=1e-9)


def test_junction_fit_recovers_the_junction_it_was_given():
    step = ideal_step(gm=230e-6, c_out=0.1e-12, limit=19e-6)
    folding = FoldingNodes(current=2.5e-6, slope=0.05, rest=1.56, pole_left_hz=45e6, pole_right_hz=47e6,
                           floor_left=0.6, floor_right=0.6)
    step = replace(step, folding=folding, mirror=fast_mirror(2.5e-6, pole_hz=50e6),
                   output=OutputNode(conductance=1e-8, capacitance=30e-15, cc=2.4e-12, rz=4.4e3))
    for (start, final), junction in (((1.15, 0.65), 60e-15), ((0.9, 0.6), 95e-15)):
        edge = with_curve(step, start, final, linear_curve(230e-6, final, 19e-6))
        edge = replace(edge, folding=replace(folding, junction=junction))
        assert edge.gates.fold[0] == pytest.approx(folding.split(edge.curve.current[0]))
        ramp = blocks.recovery_ramp(edge)
        time, _, current = edge.simulate(ramp.times[-1], forced=ramp, points=2001)
        fitted = blocks.fit_junction(replace(edge, folding=folding), ramp, time, current)
        assert fitted == pytest.approx(junction, rel=0.05)
    with pytest.raises(ModelError, match="does not cover"):
        blocks.fit_junction(replace(edge, folding=folding), ramp, time[:1000], current[:1000])


def test_the_recovery_ramp_runs_at_the_slew_rate_and_holds_two_ramps_more():
    # 5 uA into about 10 pF is 0.5 V/us, so 0.5 V takes 1 us and the run ends 2 us after it.
    for start, final, size in ((0.65, 1.15, 0.5), (1.15, 0.65, 0.5), (0.8, 1.0, 0.2)):
        step = ideal_step(start=start, final=final, limit=5e-6)
        rate = step.slew_rate()
        assert rate == pytest.approx(5e-6 / (10e-12 + 1e-15 + 1e-15 + 1e-15), rel=1e-9)
        ramp = blocks.recovery_ramp(step)
        assert ramp.times[1] == pytest.approx(size / rate)
        assert ramp.times[2] == pytest.approx(3 * size / rate)
        assert ramp(0.0) == start and ramp(ramp.times[1]) == pytest.approx(final)
        assert ramp.rate(0.5 * ramp.times[1]) == pytest.approx(rate * np.sign(final - start))
    # A short ramp still holds RECOVERY_HOLD after it.
    fast = blocks.recovery_ramp(ideal_step(gm=1e-3, start=1.0, final=0.8, limit=200e-6))
    assert fast.times[2] - fast.times[1] == pytest.approx(blocks.RECOVERY_HOLD)


def test_recovery_settings_list_every_falling_edge_in_order_from_the_deck_edge():
    assert blocks.RECOVERY_EDGES == ((1.15, 0.65), (1.0, 0.8), (0.9, 0.6))
    steps = {edge: ideal_step(start=edge[0], final=edge[1], limit=(2 + index) * 1e-6)
             for index, edge in enumerate(blocks.EDGES)}
    settings = blocks.recovery_settings(steps)
    arrivals = [float(value) for value in settings["arrivals"].split()]
    stops = [float(value) for value in settings["stops"].split()]
    assert len(arrivals) == len(stops) == len(blocks.RECOVERY_EDGES)
    for edge, arrival, stop in zip(blocks.RECOVERY_EDGES, arrivals, stops):
        ramp = blocks.recovery_ramp(steps[edge])
        assert arrival == pytest.approx(blocks.RECOVERY_EDGE + ramp.times[1], rel=1e-6)
        assert stop == pytest.approx(blocks.RECOVERY_EDGE + ramp.times[2], rel=1e-6)
    assert arrivals[0] != arrivals[1]


# THE EDGES AND THEIR PARTNERS
def test_the_edges_are_every_step_rising_then_falling():
    assert blocks.STEPS[0] == (0.65, 1.15)
    assert blocks.EDGES[:4] == ((0.65, 1.15), (1.15, 0.65), (0.8, 1.0), (1.0, 0.8))
    sizes = {abs(high - low) for low, high in blocks.STEPS}
    assert len(sizes) == len(blocks.STEPS)
    assert all(0.6 <= level <= 1.2 for step in blocks.STEPS for level in step)


def test_each_edge_takes_the_other_edge_of_its_own_step():
    assert blocks.partner((0.65, 1.15)) == (1.15, 0.65)
    assert blocks.partner((0.9, 0.6)) == (0.6, 0.9)
    assert blocks.partner((1.0, 0.8)) != (1.15, 0.65)
    with pytest.raises(ModelError, match="no partner"):
        blocks.partner((0.7, 1.1))


# LOAD MIRROR
def test_mirror_law_is_exponential_below_its_knee_and_square_above():
    law = LoadMirror(spec=2e-6, knee=0.6, slope=0.04, capacitance=100e-15)
    weak = [law.current(law.knee - count * law.slope) for count in (40, 39)]
    assert weak[1] / weak[0] == pytest.approx(math.e, rel=1e-3)
    strong = law.current(law.knee + 40 * law.slope)
    assert strong == pytest.approx(2e-6 * 20 ** 2, rel=1e-3)
    for current in (1e-9, 2e-6, 50e-6):
        assert law.current(law.level(current)) == pytest.approx(current, rel=1e-9)
    level = law.level(3e-6)
    slope = (law.current(level + 1e-6) - law.current(level - 1e-6)) / 2e-6
    assert law.conductance(level) == pytest.approx(slope, rel=1e-6)
    assert law.pole_hz(3e-6) == pytest.approx(slope / (2 * np.pi * 100e-15), rel=1e-6)
    with pytest.raises(ModelError, match="no level"):
        law.level(0.0)


def test_mirror_law_fit_recovers_the_law_and_leaves_out_the_floor():
    truth = LoadMirror(spec=5e-6, knee=0.66, slope=0.057, capacitance=1.0)
    out = np.linspace(0.6, 1.2, 121)
    current = np.clip(230e-6 * (1.15 - out), -19e-6, 19e-6)
    curve, _ = blocks.static_curve(out, current, 1.15)
    folding = FoldingNodes(current=2.9e-6, slope=0.054, rest=1.56, pole_left_hz=64e6, pole_right_hz=70e6,
                           floor_left=0.5, floor_right=0.5)
    passed = folding.current - np.array([folding.split(value) for value in current])
    gate = np.array([truth.level(value) if value > 0 else 0.1 for value in passed])
    lag = np.zeros_like(out)
    # Near the fall onto the floor the ramps disagree, and y1 there is off the law.
    falling = np.flatnonzero(passed > 0)[0]
    gate[falling:falling + 3] = 0.3
    lag[falling:falling + 3] = 0.2
    spec, knee, slope = blocks.fit_load_mirror_law(curve, folding, gate, lag)
    assert spec == pytest.approx(5e-6, rel=0.02)
    assert knee == pytest.approx(0.66, abs=2e-3)
    assert slope == pytest.approx(0.057, rel=0.02)
    with pytest.raises(ModelError, match="misses the current"):
        blocks.fit_load_mirror_law(curve, folding, gate, np.zeros_like(out))
    with pytest.raises(ModelError, match="not on the static sweep"):
        blocks.fit_load_mirror_law(curve, folding, gate[:-1], lag[:-1])


def droop(capacitance, law, folding, start=0.0):
    """y1 and x1 of an onset run in which x1 falls to its floor at start and y1 droops through M9."""
    time = np.linspace(0.0, 500e-9, 5001)
    left = np.where(time < start, folding.rest, folding.floor_left)
    solution = solve_ivp(lambda moment, state: [(folding.cascode(folding.rest if moment < start else
                                                                 folding.floor_left)
                                                 - law.current(state[0])) / capacitance],
                         (0.0, time[-1]), [law.level(folding.current)], t_eval=time, method="LSODA",
                         rtol=1e-9, atol=1e-12, max_step=1e-9)
    return time, left, solution.y[0]


def test_mirror_droops_as_the_log_of_time_in_weak_inversion():
    law = LoadMirror(spec=1.0, knee=2.0, slope=0.04, capacitance=120e-15)
    folding = FoldingNodes(current=2.9e-6, slope=0.054, rest=1.56, pole_left_hz=64e6, pole_right_hz=70e6,
                           floor_left=0.5, floor_right=0.5)
    time, _, gate = droop(120e-15, law, folding)
    # C dy/dt = -i0 exp((y - y0)/slope) gives y = y0 - slope ln(1 + t i0 / (C slope)).
    expected = gate[0] - 0.04 * np.log1p(time * 2.9e-6 / (120e-15 * 0.04))
    assert np.max(np.abs(gate - expected)) < 1e-3


def test_mirror_capacitance_fit_recovers_the_droop_it_was_given():
    law = LoadMirror(spec=5e-6, knee=0.66, slope=0.057, capacitance=1.0)
    folding = FoldingNodes(current=2.9e-6, slope=0.054, rest=1.56, pole_left_hz=64e6, pole_right_hz=70e6,
                           floor_left=0.5, floor_right=0.5)
    for capacitance in (60e-15, 130e-15):
        time, left, gate = droop(capacitance, law, folding, start=100e-9)
        fitted = blocks.fit_load_mirror_capacitance(law, folding, time, left, gate, 105e-9)
        assert fitted == pytest.approx(capacitance, rel=0.02)


def test_mirror_capacitance_fit_fails_on_a_y1_that_does_not_droop_or_is_garbled():
    law = LoadMirror(spec=5e-6, knee=0.66, slope=0.057, capacitance=1.0)
    folding = FoldingNodes(current=2.9e-6, slope=0.054, rest=1.56, pole_left_hz=64e6, pole_right_hz=70e6,
                           floor_left=0.5, floor_right=0.5)
    time, left, gate = droop(100e-15, law, folding, start=100e-9)
    with pytest.raises(ModelError, match="too little"):
        blocks.fit_load_mirror_capacitance(law, folding, time, left, np.full_like(gate, gate[0]), 105e-9)
    with pytest.raises(ModelError, match="missed"):
        blocks.fit_load_mirror_capacitance(law, folding, time, left, gate[::-1], 105e-9)
    with pytest.raises(ModelError, match="ends before"):
        blocks.fit_load_mirror_capacitance(law, folding, time[:1000], left[:1000], gate[:1000], 105e-9)


def test_transconductance_is_fitted_up_to_the_lower_node_pole_only():
    # A third pole of the low-power mode's sort, beyond the fitted form, spoils a fit taken far
    # above the folding nodes.
    folding = blocks.paths_response(24e6, 25e6)
    current = (90e-6 * (1 - S / (2 * np.pi * 40e6)) / (1 + S / (2 * np.pi * 9e6)) * folding(S)
               / (1 + S / (2 * np.pi * 500e6)))
    fitted = blocks.fit_transconductance(FREQUENCY, current, np.ones_like(S), folding, 24e6)
    assert fitted.gm == pytest.approx(90e-6, rel=1e-3)
    with pytest.raises(ModelError, match="transconductance fit misses"):
        blocks.fit_transconductance(FREQUENCY, current, np.ones_like(S), folding, 240e6)


def test_the_sink_follows_y1_in_a_step():
    # With x1 starved the sink at out must droop with y1; a follower whose sink held would not
    # settle as the transistors do.
    step = ideal_step(gm=230e-6, c_out=0.1e-12, limit=19e-6)
    step = replace(step, folding=FoldingNodes(current=2.5e-6, slope=0.05, rest=1.56, pole_left_hz=45e6,
                                              pole_right_hz=47e6, floor_left=0.6, floor_right=0.6,
                                              junction=50e-15),
                   mirror=LoadMirror(spec=5e-6, knee=0.66, slope=0.057, capacitance=120e-15),
                   output=OutputNode(conductance=1e-8, capacitance=30e-15, cc=2.4e-12, rz=4.4e3))
    step = with_curve(step, step.start, step.final, step.curve)
    y1 = Step.STATES.index("y1")
    time, states, _ = step.solve(300e-9)
    gate = states[y1]
    rest = step.mirror.level(2.5e-6)
    assert gate[0] == pytest.approx(rest)
    assert gate[np.searchsorted(time, 50e-9)] < rest - 0.1
    assert gate[-1] == pytest.approx(rest, abs=2e-3)
    falling = with_curve(step, 1.15, 0.65, linear_curve(230e-6, 0.65, 19e-6))
    time, states, _ = falling.solve(300e-9)
    assert states[y1][np.searchsorted(time, 50e-9)] > rest + 0.05


# MIRROR GATES
def sweep_gates(slope=0.05):
    """Gates on a static sweep around 1.0 V: g3 climbs 0.6 V and g4 falls 0.15 V as the fold grows."""
    out = np.linspace(0.55, 1.25, 141)
    fold = np.clip(150e-6 * (1.0 - out), -20e-6, 20e-6)
    share = fold / 20e-6
    left = 0.88 + 0.6 * np.clip(share, 0, None) - 0.15 * np.clip(-share, 0, None)
    right = 0.88 + 0.6 * np.clip(-share, 0, None) - 0.15 * np.clip(share, 0, None)
    return MirrorGates(out=out, left=left, right=right, fold=fold, rest=1.0, slope=slope)


def test_a_gate_whose_pull_has_gone_droops_as_the_log_of_time():
    gates = sweep_gates()
    pole_hz, slope = 30e6, 0.05
    omega = 2 * np.pi * pole_hz
    # With out held far below rest, g3's target is 0.6 V up, where its pull has all but gone:
    # dv/dt = w s exp(-(v - rest)/s), so v = rest + s ln(1 + w t) until it nears its target.
    time = np.linspace(0.0, 20e-9, 201)
    solution = solve_ivp(lambda t, v: gates.rates(v[0], v[1], 0.6, pole_hz), (0.0, time[-1]), [0.88, 0.88],
                         t_eval=time, method="LSODA", rtol=1e-9, atol=1e-12)
    expected = 0.88 + slope * np.log1p(omega * time)
    assert np.max(np.abs(solution.y[0] - expected)) < 2e-3
    # g4 is pulled down to its target 0.15 V below rest, so it is there first.
    assert solution.y[1][-1] == pytest.approx(0.73, abs=2e-3)
    assert solution.y[1][20] < 0.88 - 0.1


def test_a_gate_is_linear_near_rest_and_comes_back_at_its_target_current():
    gates = sweep_gates()
    omega = 2 * np.pi * 30e6
    left, right = gates.targets(0.9999)
    rates = gates.rates(0.88, 0.88, 0.9999, 30e6)
    assert rates[0] == pytest.approx(omega * (left - 0.88), rel=0.01)
    assert rates[1] == pytest.approx(omega * (right - 0.88), rel=0.01)
    assert rates[0] > 0 > rates[1]
    # Far above a target 20 mV up, the gate comes down at w s exp(-0.02/s), the rate its
    # target's current allows, whatever its height.
    target = 0.9
    out = 1.0 - 20e-6 * (0.02 / 0.6) / 150e-6
    assert gates.targets(out)[0] == pytest.approx(target, abs=1e-6)
    for level in (1.3, 1.45):
        assert gates.rates(level, 0.88, out, 30e6)[0] == pytest.approx(-omega * 0.05 * np.exp(-0.4), rel=0.01)
    linear = replace(gates, slope=None)
    assert linear.rates(1.3, 0.88, out, 30e6)[0] == pytest.approx(omega * (target - 1.3))


def test_each_side_reads_its_fold_from_its_own_gate():
    gates = sweep_gates()
    for out in (0.9, 0.97, 1.0, 1.05, 1.2):
        fold = float(np.interp(out, gates.out, gates.fold))
        assert gates.folds(*gates.targets(out)) == pytest.approx((fold, fold), abs=1e-9)
    # On a rising edge g3 climbs and starves x1; read the other way round, the fold turns over.
    left, right = gates.targets(0.9)
    assert gates.folds(left, right)[0] == pytest.approx(15e-6)
    assert gates.folds(right, left)[0] < 0 < gates.folds(right, left)[1] + 30e-6
    assert gates.folds(right, left)[1] == pytest.approx(-15e-6)


def test_gates_off_the_static_sweep_fail():
    gates = sweep_gates()
    with pytest.raises(ModelError, match="not on the static sweep"):
        MirrorGates(out=gates.out, left=gates.left[:-1], right=gates.right, fold=gates.fold, rest=1.0)
    with pytest.raises(ModelError, match="not finite"):
        MirrorGates(out=gates.out, left=np.where(gates.out > 1.1, np.nan, gates.left), right=gates.right,
                    fold=gates.fold, rest=1.0)


def onset_gates(slope, start=0.8, final=1.0, pole_hz=30e6):
    """g3 and g4 of an onset run with out held at start and inp stepped at ONSET_EDGE, by the law."""
    gates = sweep_gates(slope)
    edge = 0.5 * sum(blocks.ONSET_EDGE)
    time = np.linspace(0.0, blocks.ONSET_EDGE[0] + 400e-9, 8001)
    after = time >= edge
    solution = solve_ivp(lambda t, v: gates.rates(v[0], v[1], start, pole_hz), (0.0, time[-1] - edge),
                         gates.targets(gates.rest), t_eval=time[after] - edge, method="LSODA",
                         rtol=1e-9, atol=1e-12)
    left = np.full(time.shape, 0.88)
    right = np.full(time.shape, 0.88)
    left[after], right[after] = solution.y
    return time, left, right


def test_gate_slope_fit_recovers_the_slope_it_was_given():
    step = replace(ideal_step(start=0.8, final=1.0), transconductance=Transconductance(gm=100e-6, pole_hz=30e6,
                                                                                        zero_hz=1e15))
    for slope in (0.04, 0.12):
        time, left, right = onset_gates(slope)
        fitted = blocks.fit_gate_slope(replace(sweep_gates(), slope=None), step, time, left, right)
        assert fitted.slope == pytest.approx(slope, rel=0.03)


def test_gate_slope_fit_fails_on_gates_that_do_not_move_or_a_short_run():
    step = replace(ideal_step(start=0.8, final=1.0), transconductance=Transconductance(gm=100e-6, pole_hz=30e6,
                                                                                        zero_hz=1e15))
    time, left, right = onset_gates(0.05)
    gates = replace(sweep_gates(), slope=None)
    with pytest.raises(ModelError, match="too little"):
        blocks.fit_gate_slope(gates, step, time, np.full_like(left, 0.88), np.full_like(right, 0.88))
    with pytest.raises(ModelError, match="does not cover"):
        blocks.fit_gate_slope(gates, step, time[:3000], left[:3000], right[:3000])
    with pytest.raises(ModelError, match="misses g3 and g4"):
        blocks.fit_gate_slope(gates, step, time, right, left)


# ONSET
def test_the_onset_fades_as_the_drive_leaves_its_slewing_value():
    for start, final in ((0.65, 1.15), (1.15, 0.65)):
        step = ideal_step(start=start, final=final, limit=None)
        assert step.slewing(start) == pytest.approx(1.0)
        assert step.slewing(0.5 * (start + final)) == pytest.approx(0.5)
        assert step.slewing(final) == pytest.approx(0.0, abs=1e-9)
        assert step.slewing(final + 0.1 * (final - start)) == 0.0
        assert step.slewing(start - 0.1 * (final - start)) == 1.0


# STATIC SWEEP
def sweep_run(law, capacitance=2.6e-12):
    low, high = blocks.SWEEP_LEVELS
    time = np.linspace(0.0, blocks.SWEEP_TIMES[-1], 30001)
    out = np.interp(time, (0.0,) + blocks.SWEEP_TIMES, (low, low, high, high, low))
    return time, out, law(out) - capacitance * np.gradient(out, time)


def test_the_static_sweep_cancels_the_current_of_out_capacitance():
    time, out, current = sweep_run(lambda out: 230e-6 * (1.0 - out))
    (mean,), (difference,) = blocks.static_sweep(time, out, (current,))
    assert np.max(np.abs(mean - 230e-6 * (1.0 - blocks.SWEEP_GRID))) < 1e-9
    assert np.median(difference) == pytest.approx(-2 * 2.6e-12 * 0.7 / 28e-6, rel=0.01)


def test_a_static_sweep_off_its_ramp_fails():
    time, out, current = sweep_run(lambda out: 230e-6 * (1.0 - out))
    with pytest.raises(ModelError, match="does not follow the ramp"):
        blocks.static_sweep(time, out + 0.01, (current,))
    with pytest.raises(ModelError, match="does not follow the ramp"):
        blocks.static_sweep(time[:20000], out[:20000], (current[:20000],))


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
                                "i(vmeter)": np.array([0.0])})


def test_blocks_with_a_plot_missing_fail(tmp_path):
    path = tmp_path / "blocks.raw"
    write_raw(path, [operating_point(1.15)])
    with pytest.raises(ModelError, match="holds the plots Operating Point, not"):
        blocks.read_blocks(path)


def test_blocks_with_their_edges_swapped_fail(tmp_path):
    path = tmp_path / "blocks.raw"
    plots = []
    for name in blocks.PLOTS_PER_EDGE * len(blocks.EDGES):
        plots.append((name, {"scale": np.array([0.0, 1.0]), "v(out)": np.array([0.65, 0.65])}))
    write_raw(path, plots)
    with pytest.raises(ModelError, match="rising 0.65 to 1.15 V edge ran with out at 0.6500 V, not at 1.15 V"):
        blocks.read_blocks(path)


def test_blocks_without_a_vector_fail(tmp_path):
    path = tmp_path / "blocks.raw"
    plots = [(name, {"scale": np.array([0.0, 1.0])}) for name in blocks.PLOTS_PER_EDGE * len(blocks.EDGES)]
    write_raw(path, plots)
    with pytest.raises(RawFileError, match="no vector 'v\\(out\\)'"):
        blocks.read_blocks(path)


def test_truncated_blocks_fail(tmp_path):
    path = tmp_path / "blocks.raw"
    write_raw(path, [operating_point(1.15), ("AC Analysis", {"frequency": FREQUENCY, "i(vmeter)": S})])
    path.write_bytes(path.read_bytes()[:-100])
    with pytest.raises(RawFileError, match="truncated"):
        blocks.read_blocks(path)


def test_missing_blocks_fail(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        blocks.read_blocks(tmp_path / "blocks.raw")


def test_y1_is_read_under_either_spelling_and_not_under_both(tmp_path):
    path = tmp_path / "sweep.raw"
    for names, works in ((("v(xcore.xout.y1)",), True), (("v(xcore.xout_y1)",), True),
                         (("v(xcore.xout.y1)", "v(xcore.xout_y1)"), False), (("v(xcore.y1)",), False)):
        write_raw(path, [("Transient Analysis", {"time": np.array([0.0, 1.0]),
                                                 **{name: np.array([0.6, 0.7]) for name in names}})])
        plot = read_raw(path)
        if works:
            assert list(blocks._node(plot, blocks.Y1_NAMES, path)) == [0.6, 0.7]
        else:
            with pytest.raises(ModelError, match="not one"):
                blocks._node(plot, blocks.Y1_NAMES, path)


# RECOVERY RUNS
def recovery_runs(steps, shift=0.0, late=0.0):
    """The recovery deck's runs of every edge, with out on the model's ramp moved by shift after
    the edge and inp stepped late."""
    runs = []
    for edge in blocks.RECOVERY_EDGES:
        ramp = blocks.recovery_ramp(steps[edge])
        time = np.linspace(0.0, blocks.RECOVERY_EDGE + ramp.times[-1], 4001)
        after = time - blocks.RECOVERY_EDGE
        out = np.array([ramp(max(moment, 0.0)) for moment in after]) + np.where(after > 0, shift, 0.0)
        source = np.where(after > late, edge[1], edge[0])
        runs.append(("Transient Analysis", {"time": time, "v(out)": out, "v(src)": source,
                                            "i(vmeter)": np.zeros_like(time)}))
    return runs


def test_recovery_runs_off_their_ramp_or_stepped_late_or_missing_fail(tmp_path):
    steps = {edge: ideal_step(start=edge[0], final=edge[1], limit=5e-6) for edge in blocks.EDGES}
    path = tmp_path / "recovery.raw"
    blocks_path = tmp_path / "blocks.raw"
    write_raw(path, recovery_runs(steps, shift=0.01))
    with pytest.raises(ModelError, match="does not hold out on the ramp"):
        blocks.read_recovery(steps, blocks_path, path)
    write_raw(path, recovery_runs(steps, late=50e-9))
    with pytest.raises(ModelError, match="does not step inp"):
        blocks.read_recovery(steps, blocks_path, path)
    write_raw(path, recovery_runs(steps)[:-1])
    with pytest.raises(ModelError, match="not 3 transient runs"):
        blocks.read_recovery(steps, blocks_path, path)
    with pytest.raises(RawFileError, match="cannot read"):
        blocks.read_recovery(steps, blocks_path, tmp_path / "none.raw")


# TRANSISTOR STEPS
def step_record(low, high, first=2e-6, second=5e-6, tau=50e-9):
    """The source steps from low to high and back, and hold follows it through one pole."""
    time = np.linspace(0, 8e-6, 80001)
    source = np.where((time > first) & (time < second), high, low)
    hold = np.full_like(time, low)
    for edge, begin, end in ((first, low, high), (second, high, low)):
        after = time > edge
        hold[after] = end + (begin - end) * np.exp(-(time[after] - edge) / tau)
    return {"time": time, "v(hold)": hold, "v(src)": source}


def test_a_transistor_step_falling_first_fails(tmp_path):
    path = tmp_path / "settle.raw"
    record = step_record(1.15, 0.65)
    write_raw(path, [("Transient Analysis", record)])
    with pytest.raises(BenchError, match="falling, rising, not rising, falling"):
        transistor_edges(read_raw(path), (0.65, 1.15))


def test_a_transistor_step_at_other_levels_fails(tmp_path):
    path = tmp_path / "steps.raw"
    write_raw(path, [("Transient Analysis", step_record(0.6, 0.9))])
    with pytest.raises(BenchError, match="runs from 0.6000 to 0.9000 V, not from 0.8 to 1 V"):
        transistor_edges(read_raw(path), (0.8, 1.0))
    time, hold, edges, results = transistor_edges(read_raw(path), (0.6, 0.9))
    assert [edge.polarity for edge in edges] == ["rising", "falling"]


def test_the_steps_deck_must_hold_its_steps_and_then_the_noise(tmp_path):
    path = tmp_path / "steps.raw"
    noise = (blocks.NOISE_PLOT, {"frequency": FREQUENCY, "inoise_spectrum": np.full(FREQUENCY.size, 3e-8)})
    records = [("Transient Analysis", step_record(low, high)) for low, high in blocks.STEPS[1:]]
    write_raw(path, records + [noise])
    found, plot = read_steps(path)
    assert len(found) == len(blocks.STEPS) - 1 and plot.plotname == blocks.NOISE_PLOT
    write_raw(path, [noise] + records)
    with pytest.raises(BenchError, match="not Transient Analysis"):
        read_steps(path)
    write_raw(path, records[:1] + [noise])
    with pytest.raises(BenchError, match="holds the plots"):
        read_steps(path)


def test_noise_density_must_be_positive():
    plot = {"frequency": FREQUENCY, "inoise_spectrum": np.full(FREQUENCY.size, 3e-8)}
    assert blocks.read_noise(plot).density[0] == pytest.approx(3e-8)
    plot["inoise_spectrum"] = -plot["inoise_spectrum"]
    with pytest.raises(ModelError, match="not positive"):
        blocks.read_noise(plot)


# DECKS
def test_y1_is_named_as_the_netlist_spells_it(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt hawfold_output x1 x2 out\nxm9 z1 y1 vss vss nfet\n.ends\n")
    assert y1_name(netlist) == "xout.y1"
    netlist.write_text(".subckt hawfold_core inp inn out\nX1 vss xout_y1 xout_z2 vss nfet\n.ends\n")
    assert y1_name(netlist) == "xout_y1"
    netlist.write_text(".subckt hawfold_core inp inn out\nX1 vss net_7 xout_z2 vss nfet\n.ends\n")
    with pytest.raises(BenchError, match="neither"):
        y1_name(netlist)


def test_compose_sets_the_composed_vectors_it_is_given(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\ncompose arrivals values 300n 300n\n  compose stops values 1u 1u\n.endc\n.end\n")
    text = compose(tmp_path, "deck.sp", "/h.spice", "/n.spice", {"arrivals": "2.3e-07 1.9e-07", "stops": "6e-07 5e-07"})
    lines = text.splitlines()
    assert "compose arrivals values 2.3e-07 1.9e-07" in lines and "  compose stops values 6e-07 5e-07" in lines
    with pytest.raises(BenchError, match="sets no starts"):
        compose(tmp_path, "deck.sp", "/h.spice", "/n.spice", {"starts": "0.65 1.15"})


def test_compose_sets_the_control_variables_it_is_given(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include cells.spice\n.control\n  set y1 = xout.y1\n.endc\n.end\n")
    text = compose(tmp_path, "deck.sp", "/h.spice", "/n.spice", {"y1": "xout_y1"})
    lines = text.splitlines()
    assert lines[:3] == ["title", ".include /h.spice", ".include /n.spice"]
    assert "  set y1 = xout_y1" in lines and f".include {tmp_path / 'cells.spice'}" in lines
    with pytest.raises(BenchError, match="sets no y2"):
        compose(tmp_path, "deck.sp", "/h.spice", "/n.spice", {"y2": "xout_y1"})


# THE COMMAND
def test_bench_outside_signoff_fails():
    finished = run_module("model.bench")
    assert finished.returncode == 1
    assert "SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set" in finished.stderr
    assert "settle_error_pct" not in finished.stdout


def test_bench_without_y1_in_its_netlist_fails_before_any_run(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".include nokit/models.spice\n")
    netlist.write_text("* empty\n")
    environment = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                   "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": tmp_path}
    finished = run_module("model.bench", environment=environment)
    assert finished.returncode == 1
    assert "holds neither the output block" in finished.stderr
    assert "settle_error_pct" not in finished.stdout and not (tmp_path / "blocks.sp").exists()


def test_bench_with_a_failing_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".include nokit/models.spice\n")
    netlist.write_text(".subckt hawfold_output x1 x2 out\n.ends hawfold_output\n")
    environment = {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                   "SIGNOFF_TEMP": "27", "SPICE_USERINIT_DIR": tmp_path}
    finished = run_module("model.bench", environment=environment)
    assert finished.returncode == 1
    assert "ngspice failed on blocks.sp" in finished.stderr
    assert "settle_error_pct" not in finished.stdout
