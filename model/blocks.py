"""Model parameters fitted to the block runs of the buffer."""

from dataclasses import replace

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from measure.rawfile import read_plots
from model.buffer import (FoldingNodes, InputPin, ModelError, NoiseDensity, Onset, OutputNode, Ramp,
                          Sampler, StaticCurve, Step, Transconductance)

# Fits are judged on the log of the complex ratio, so 0.05 is 5% in size or 3 deg in phase.
FIT_LIMIT = 0.05
GM_FIT_TOP_HZ = 60e6
GATE_FIT_TOP_HZ = 300e6
ADMITTANCE_FIT_HZ = (1e2, 1e8)
# The cascode law is fitted where the node is within this of rest, short of its floor.
LAW_RANGE_V = 0.3
LAW_LIMIT_V = 0.01

# Edges of the settle bench's step, in the order the blocks deck visits them
EDGES = (("rising", 0.65, 1.15), ("falling", 1.15, 0.65))
PLOTS_PER_EDGE = ("Operating Point", "AC Analysis", "AC Analysis", "AC Analysis",
                  "DC transfer characteristic", "Transient Analysis", "Transient Analysis")
NOISE_PLOT = "Noise Spectral Density Curves"
# The recovery ramp of the blocks deck: out held at the start level, ramped to the final level, held
RAMP_TIMES = (0.0, 200e-9, 450e-9, 1e-6)
RECOVERY_SPAN = 150e-9
RECOVERY_POINTS = 301
# The onset run: inp steps through 1 kOhm with its edge from 100 ns to 101 ns, out held
ONSET_EDGE = (100e-9, 101e-9)
ONSET_SPAN = 380e-9
ONSET_USE = 100e-9


def _log_residual(model, measured):
    difference = np.log(model / measured)
    return np.concatenate((difference.real, difference.imag))


def _checked_fit(result, what):
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > FIT_LIMIT:
        raise ModelError(f"{what} fit misses the block run by {worst:.3f} in log size or phase")
    return result.x


def _checked_sweep(frequency, response, what):
    frequency = np.asarray(frequency, dtype=complex).real
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or len(frequency) < 10:
        raise ModelError(f"{what}: frequency and response must be one-dimensional, of one length, "
                         f"with ten points or more")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(response)):
        raise ModelError(f"{what}: a value is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{what}: frequency is not positive and rising")
    if np.any(response == 0):
        raise ModelError(f"{what}: the response is zero at some frequency")
    return frequency, response


# FOLDING NODE POLES
def fit_node_pole(frequency, node, gate):
    """Pole of a folding node that follows the cascode gate, from v(x)/v(gate) = k (1 + s/wz)/(1 + s/wp)."""
    frequency, ratio = _checked_sweep(frequency, np.asarray(node) / np.asarray(gate), "folding node")
    low = ratio[0]
    if not 0.3 < low.real < 1.0 or abs(np.angle(low, deg=True)) > 1:
        raise ModelError(f"folding node: follows the cascode gate by {abs(low):.3f} at "
                         f"{frequency[0]:g} Hz, not by a body-effect factor between 0.3 and 1")
    inside = frequency <= GATE_FIT_TOP_HZ
    s = 2j * np.pi * frequency[inside]

    def residual(parameters):
        follow, zero, pole = parameters[0], *(2 * np.pi * 10.0 ** parameters[1:])
        return _log_residual(follow * (1 + s / zero) / (1 + s / pole), ratio[inside])

    result = least_squares(residual, [low.real, 8.0, 7.7], bounds=([0.3, 5, 5], [1.0, 10, 10]))
    return float(10.0 ** _checked_fit(result, "folding node")[2])


# TRANSCONDUCTANCE
def fit_transconductance(frequency, current, drive, folding_shape):
    """Gm(s) from the short-circuit output current and the input voltage of one AC run, with the
    folding nodes' poles taken as known.

    The current is taken as it flows out of the buffer into out, and the drive at the input
    that moves it in phase, so a positive Gm at DC is checked."""
    ratio = np.asarray(current) / np.asarray(drive)
    frequency, ratio = _checked_sweep(frequency, ratio, "transconductance")
    gm = float(ratio[0].real)
    if gm <= 0:
        raise ModelError(f"transconductance: {gm:.4g} S is not positive, so the input or the current "
                         f"has the wrong sign")
    if frequency[0] > 1e3 or abs(np.angle(ratio[0], deg=True)) > 1:
        raise ModelError("transconductance: the sweep does not start flat below 1 kHz")

    inside = frequency <= GM_FIT_TOP_HZ
    s = 2j * np.pi * frequency[inside]
    folding = folding_shape(s)

    def residual(logs):
        zero, pole = 2 * np.pi * 10.0 ** logs
        return _log_residual(gm * (1 - s / zero) / (1 + s / pole) * folding, ratio[inside])

    result = least_squares(residual, [8.0, 7.3], bounds=([5, 5], [10, 10]))
    zero, pole = 10.0 ** _checked_fit(result, "transconductance")
    return Transconductance(gm=gm, pole_hz=float(pole), zero_hz=float(zero))


def folding_response(pole_left_hz, pole_right_hz):
    def response(s):
        return 0.5 / (1 + s / (2 * np.pi * pole_left_hz)) + 0.5 / (1 + s / (2 * np.pi * pole_right_hz))
    return response


# FOLDING NODE LAW
def fit_folding(curve, left, right, pole_left_hz, pole_right_hz):
    """Quiescent current and slope of the cascodes' law, from x1 and x2 along the static sweep.

    The sweep gives u, so each side carries i0 + a or i0 - a, and x = rest + slope ln(1 +- a/i0)
    wherever the node is above its floor.
    """
    left = np.asarray(left, dtype=float)
    right = np.asarray(right, dtype=float)
    if left.shape != curve.out.shape or right.shape != curve.out.shape:
        raise ModelError("folding nodes: x1 and x2 are not on the static sweep's points")
    level = curve.rest()
    rest = 0.5 * (np.interp(level, curve.out, left) + np.interp(level, curve.out, right))
    near = np.concatenate((left, right)) > rest - LAW_RANGE_V
    measured = np.concatenate((left, right))

    def residual(logs):
        current, slope = np.exp(logs)
        fold = np.where(np.abs(curve.current) < 2 * current, curve.current / 2,
                        np.sign(curve.current) * (np.abs(curve.current) - current))
        share = np.concatenate((1 - fold / current, 1 + fold / current))
        # A side left with under a fifth of its current is near its floor, off the law.
        used = near & (share > 0.2)
        return np.where(used, rest + slope * np.log(np.maximum(share, 0.2)) - measured, 0.0)

    result = least_squares(residual, np.log([2e-6, 0.04]))
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > LAW_LIMIT_V:
        raise ModelError(f"folding nodes: the cascode law misses x1 and x2 by {worst * 1e3:.1f} mV")
    current, slope = np.exp(result.x)
    return FoldingNodes(current=float(current), slope=float(slope), rest=float(rest),
                        pole_left_hz=pole_left_hz, pole_right_hz=pole_right_hz,
                        floor_left=float(left.min()), floor_right=float(right.min()))


def fit_junction(step, ramp, time, current):
    """cj of the folding nodes that gives the held buffer the recovery current of the block run.

    The current is compared over RECOVERY_SPAN from the end of the ramp, where the starved node
    charges back, so the small current at rest does not weigh in. Matching the waveform, not only
    its charge, fits the time the node takes to charge back, which sets the overshoot. cj runs up
    to the node's whole capacitance at rest, where the cascode's channel holds no charge. How well
    the model then settles is judged by the model row itself, against the transistors.
    """
    time = np.asarray(time, dtype=complex).real
    current = np.asarray(current, dtype=complex).real
    end = ramp.times[2]
    window = (time >= end) & (time <= end + RECOVERY_SPAN)
    if window.sum() < 10:
        raise ModelError("recovery: the ramp run ends before its hold")
    grid = np.linspace(end, end + RECOVERY_SPAN, RECOVERY_POINTS)
    measured = np.interp(grid, time, current)
    folding = step.folding
    highest = min(folding.capacitance(folding.pole_left_hz), folding.capacitance(folding.pole_right_hz))

    def recovery(junction):
        trial = replace(step, folding=replace(folding, junction=junction))
        model_time, _, model_current = trial.simulate(ramp.times[-1], forced=ramp, points=2001)
        return np.interp(grid, model_time, model_current)

    result = minimize_scalar(lambda junction: float(np.sum((recovery(junction) - measured) ** 2)),
                             bounds=(0.02 * highest, highest), method="bounded",
                             options={"xatol": 1e-17})
    if not result.success:
        raise ModelError(f"recovery: the fit of cj did not converge: {result.message}")
    return float(result.x)


# ONSET
def fit_onset(step, time, stimulus, current):
    """The held buffer's current after the input step, less what the model gives for the same run."""
    time = np.asarray(time, dtype=complex).real
    stimulus = np.asarray(stimulus, dtype=complex).real
    current = np.asarray(current, dtype=complex).real
    before = time < ONSET_EDGE[0]
    after = time > ONSET_EDGE[1]
    if not before.any() or not after.any() or time[-1] < ONSET_EDGE[1] + ONSET_SPAN:
        raise ModelError("onset: the run does not cover the input step and its span")
    if (np.max(np.abs(stimulus[before] - step.start)) > 1e-3
            or np.max(np.abs(stimulus[after] - step.final)) > 1e-3):
        raise ModelError(f"onset: the input does not step from {step.start} V to {step.final} V "
                         f"at {ONSET_EDGE[0] * 1e9:.0f} ns")
    if np.max(np.abs(current[before])) > 0.5e-6:
        raise ModelError("onset: the held buffer is not at rest before the input step")

    edge = 0.5 * (ONSET_EDGE[0] + ONSET_EDGE[1])
    hold = Ramp(times=(0.0, ONSET_SPAN), levels=(step.start, step.start))
    model_time, _, model_current = step.simulate(ONSET_SPAN, forced=hold, points=4001)
    measured = np.interp(model_time + edge, time, current)
    taper = np.clip((ONSET_USE - model_time) / (0.3 * ONSET_USE), 0.0, 1.0)
    return Onset(time=model_time, current=(measured - model_current) * taper)


# ADMITTANCES
def _fit_admittance(frequency, admittance, what, form, start):
    """Positive parameters of form(s, *parameters) fitted to an admittance, from start."""
    frequency, admittance = _checked_sweep(frequency, admittance, what)
    inside = (frequency >= ADMITTANCE_FIT_HZ[0]) & (frequency <= ADMITTANCE_FIT_HZ[1])
    s = 2j * np.pi * frequency[inside]

    def residual(logs):
        return _log_residual(form(s, *np.exp(logs)), admittance[inside])

    fitted = _checked_fit(least_squares(residual, np.log(start)), what)
    return [float(value) for value in np.exp(fitted)]


def _lowest(frequency, admittance, what, conductance=False):
    """Conductance and capacitance at the first point, which must be positive, or the sign is wrong."""
    low = complex(np.asarray(admittance)[0])
    if low.imag <= 0 or (conductance and low.real <= 0):
        raise ModelError(f"{what}: no positive {'conductance and ' if conductance else ''}capacitance "
                         f"at the lowest frequency, so the current sign is wrong")
    return low.real, low.imag / (2 * np.pi * float(np.real(frequency[0])))


def fit_output(frequency, admittance):
    """Conductance, own capacitance, Cc and Rz of out from its admittance with the inputs held."""
    conductance, capacitance = _lowest(frequency, admittance, "output admittance", conductance=True)
    conductance, capacitance, cc, rz = _fit_admittance(
        frequency, admittance, "output admittance",
        lambda s, g, c, cc, rz: g + s * c + s * cc / (1 + s * rz * cc),
        [conductance, 0.1e-12, capacitance, 5e3])
    return OutputNode(conductance=conductance, capacitance=capacitance, cc=cc, rz=rz)


def fit_input_pin(frequency, admittance):
    """Capacitances of inn, direct and behind the tail node, from its admittance with out held."""
    _, total = _lowest(frequency, admittance, "inn admittance")
    capacitance, tail_capacitance, tail_resistance = _fit_admittance(
        frequency, admittance, "inn admittance",
        lambda s, c, ct, rt: s * c + s * ct / (1 + s * rt * ct),
        [0.8 * total, 0.2 * total, 1e5])
    return InputPin(capacitance=capacitance, tail_capacitance=tail_capacitance,
                    tail_resistance=tail_resistance)


def fit_sampler(frequency, admittance):
    """Switch resistance, sampling capacitance and stray capacitance from the sampler's admittance."""
    _, total = _lowest(frequency, admittance, "sampler admittance")
    stray, capacitance, resistance = _fit_admittance(
        frequency, admittance, "sampler admittance",
        lambda s, stray, cs, rsw: s * stray + s * cs / (1 + s * rsw * cs),
        [0.05e-12, total, 500.0])
    return Sampler(resistance=resistance, capacitance=capacitance, stray=stray)


# STATIC CURVE
def static_curve(out, current, final):
    """The large-signal current against out, checked to hold the final level inside the sweep."""
    out = np.asarray(out, dtype=complex).real
    current = np.asarray(current, dtype=complex).real
    if out.ndim != 1 or out.shape != current.shape or len(out) < 10:
        raise ModelError("static curve: out and current must be one-dimensional, of one length, "
                         "with ten points or more")
    if not np.all(np.isfinite(out)) or not np.all(np.isfinite(current)):
        raise ModelError("static curve: a value is not finite")
    order = np.argsort(out)
    curve = StaticCurve(out=out[order], current=current[order])
    if np.any(np.diff(curve.out) <= 0):
        raise ModelError("static curve: out repeats")
    # Below rest the buffer must source and above it sink, or the follower has no stable point.
    if curve.current[0] <= 0 or curve.current[-1] >= 0:
        raise ModelError("static curve: the current does not pull out towards rest from both ends "
                         "of the sweep, so its sign is wrong or the sweep is short")
    rest = curve.rest()
    if abs(rest - final) > 0.05:
        raise ModelError(f"static curve: the buffer rests at {rest:.4f} V, not near {final} V")
    return curve, order


# BLOCK RESULTS
def read_blocks(path):
    """One Step an edge, and the buffer's input noise density, from the raw file of the blocks deck."""
    plots = read_plots(path)
    expected = PLOTS_PER_EDGE * len(EDGES) + (NOISE_PLOT,)
    names = tuple(plot.plotname for plot in plots)
    if names != expected:
        raise ModelError(f"{path}: holds the plots {', '.join(names) or 'none'}, "
                         f"not {len(expected)} in the order {', '.join(PLOTS_PER_EDGE)} for each edge")

    steps = {}
    count = len(PLOTS_PER_EDGE)
    for index, (name, start, final) in enumerate(EDGES):
        operating, transconductance, output, gate, large, ramp_run, onset_run = \
            plots[count * index:count * (index + 1)]
        held = float(operating["v(out)"].real[0])
        if abs(held - final) > 1e-3:
            raise ModelError(f"{path}: the {name} edge's blocks ran with out at {held:.4f} V, "
                             f"not at {final} V")

        # FOLDING NODES
        gate_frequency = gate["frequency"].real
        pole_left = fit_node_pole(gate_frequency, gate["v(xcore_probe.x1)"], gate["v(vcpo_core)"])
        pole_right = fit_node_pole(gate_frequency, gate["v(xcore_probe.x2)"], gate["v(vcpo_core)"])
        curve, order = static_curve(large["v(v-sweep)"], large["i(vforce)"], final)
        folding = fit_folding(curve, large["v(xlarge.xcore.x1)"].real[order],
                              large["v(xlarge.xcore.x2)"].real[order], pole_left, pole_right)

        # inn is the inverting input, so the current it drives into out is the negative of i(vout).
        frequency = transconductance["frequency"].real
        drive = transconductance["v(inn)"]
        step = Step(
            start=start, final=final,
            transconductance=fit_transconductance(frequency, transconductance["i(vout)"], -drive,
                                                  folding_response(pole_left, pole_right)),
            folding=folding,
            output=fit_output(output["frequency"].real, -output["i(vout)"]),
            inn=fit_input_pin(frequency, -transconductance["i(vinn)"] / drive),
            sampler=fit_sampler(frequency, -transconductance["i(vsample)"]),
            curve=curve)

        # JUNCTIONS FROM THE RAMP
        ramp = Ramp(times=RAMP_TIMES, levels=(start, start, final, final))
        time = ramp_run["time"].real
        held = ramp_run["v(out_large)"].real
        if np.max(np.abs(held - np.array([ramp(moment) for moment in time]))) > 1e-3:
            raise ModelError(f"{path}: the {name} edge's recovery ramp is not the one the model assumes")
        junction = fit_junction(step, ramp, time, ramp_run["i(vforce)"])
        step = replace(step, folding=replace(folding, junction=junction))

        # ONSET
        onset = fit_onset(step, onset_run["time"], onset_run["v(step)"], onset_run["i(vforce)"])
        steps[name] = replace(step, onset=onset)

    noise = plots[-1]
    frequency, density = _checked_sweep(noise["frequency"], noise["inoise_spectrum"], "input noise")
    if np.any(density.real <= 0):
        raise ModelError("input noise: the density is not positive")
    return steps, NoiseDensity(frequency=frequency, density=density.real)
