"""Model parameters fitted to the block runs of the buffer."""

from dataclasses import replace

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares, minimize_scalar

from measure.rawfile import read_plots
from model.buffer import (FoldingNodes, InputPin, LoadMirror, MirrorGates, ModelError, NoiseDensity, Onset,
                          OutputNode, Ramp, Sampler, StaticCurve, Step, Transconductance)

# Fits are judged on the log of the complex ratio, so 0.05 is 5% in size or 3 deg in phase.
FIT_LIMIT = 0.05
# Gm is fitted up to the lower folding-node pole, which falls by three in the low-power mode
GATE_FIT_TOP_HZ = 300e6
ADMITTANCE_FIT_HZ = (1e2, 1e8)
# The cascode law is fitted where the node is within this of rest, short of its floor.
LAW_RANGE_V = 0.3
LAW_LIMIT_V = 0.01
LAW_SHARE = 0.33
# The gates' diode slope is fitted to g3 and g4 of the onset run, from past the kick of the
# input edge, within a fifth of their swing rms
GATE_DELAY = 5e-9
GATE_POINTS = 301
GATE_SLOPE_RANGE = (0.005, 1.0)
GATE_FIT_LIMIT = 0.2
GATE_SWING_V = 0.02

# STEPS AND EDGES
# The settle bench's step and two more of other sizes and levels inside the output range. Each
# gives a rising and a falling edge, in the order that the blocks deck visits them.
STEPS = ((0.65, 1.15), (0.8, 1.0), (0.6, 0.9))
EDGES = tuple(edge for low, high in STEPS for edge in ((low, high), (high, low)))
# cj is fitted on the falling edges, where x2 alone charges back into out
RECOVERY_EDGES = tuple(edge for edge in EDGES if edge[1] < edge[0])
PLOTS_PER_EDGE = ("Operating Point", "AC Analysis", "AC Analysis", "AC Analysis",
                  "Transient Analysis", "Transient Analysis")
# The static sweep: out ramped up from the low end to the high end and back down, each ramp
# over SWEEP_RAMP, and read on SWEEP_GRID, inside the ends
SWEEP_LEVELS = (0.55, 1.25)
SWEEP_TIMES = (2e-6, 30e-6, 32e-6, 60e-6)
SWEEP_GRID = np.arange(0.56, 1.24005, 0.001)
# Where the ramps up and down disagree by more than this, a node is falling onto its floor and
# is left out of the laws
SWEEP_LAG_V = 0.01
NOISE_PLOT = "Noise Spectral Density Curves"
# y1 sits inside the output block: its name differs once the core is extracted flat
Y1_NAMES = ("xcore.xout.y1", "xcore.xout_y1")
# The recovery deck: from rest at the start level, inp steps at RECOVERY_EDGE and out is ramped
# from the same instant to the final level at the model's slew rate, then held. The run lasts
# two ramps more, and never less than RECOVERY_HOLD after the ramp.
RECOVERY_EDGE = 100.5e-9
RECOVERY_HOLD = 300e-9
RECOVERY_POINTS = 601
# The onset run: inp steps through 1 kOhm with its edge from 100 ns to 101 ns, out held
ONSET_EDGE = (100e-9, 101e-9)
ONSET_SPAN = 380e-9
ONSET_USE = 100e-9
# y1's law is fitted within 15% in current, from a tenth to three times the current at rest, and
# its capacitance to the droop of the onset run
MIRROR_LAW_LIMIT = 0.15
MIRROR_LAW_RANGE = (0.1, 3.0)
MIRROR_SPAN = 250e-9
MIRROR_POINTS = 251
MIRROR_SWING_V = 0.05
MIRROR_FIT_LIMIT_V = 0.02
# The droop is fitted from 5 ns after the input edge, past the kick through the gates
MIRROR_DELAY = 5e-9
MIRROR_CAPACITANCE_RANGE = (1e-15, 2e-12)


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
def fit_transconductance(frequency, current, drive, folding_shape, top_hz):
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

    inside = frequency <= top_hz
    s = 2j * np.pi * frequency[inside]
    folding = folding_shape(s)

    def residual(logs):
        zero, pole = 2 * np.pi * 10.0 ** logs
        return _log_residual(gm * (1 - s / zero) / (1 + s / pole) * folding, ratio[inside])

    result = least_squares(residual, [8.0, 7.3], bounds=([5, 5], [10, 10]))
    zero, pole = 10.0 ** _checked_fit(result, "transconductance")
    return Transconductance(gm=gm, pole_hz=float(pole), zero_hz=float(zero))


def paths_response(pole_left_hz, pole_right_hz):
    """The two halves of the fold to out, through x1 and x2."""
    def response(s):
        return 0.5 / (1 + s / (2 * np.pi * pole_left_hz)) + 0.5 / (1 + s / (2 * np.pi * pole_right_hz))
    return response


# FOLDING NODE LAW
def fit_folding(curve, left, right, pole_left_hz, pole_right_hz, lag=None):
    """Quiescent current, slope and common loss of the cascodes' law, from x1 and x2 along the
    static sweep.

    The sweep gives u, so each side carries i0 - a - e or i0 + a - e, with e the common loss at
    part imbalance, and x = rest + slope ln(1 -+ a/i0 - e/i0) wherever the node is above its floor.
    Points where the ramps up and down of the sweep disagree by lag (x1's, then x2's) are left out.
    """
    left = np.asarray(left, dtype=float)
    right = np.asarray(right, dtype=float)
    if left.shape != curve.out.shape or right.shape != curve.out.shape:
        raise ModelError("folding nodes: x1 and x2 are not on the static sweep's points")
    level = curve.rest()
    rest = 0.5 * (np.interp(level, curve.out, left) + np.interp(level, curve.out, right))
    near = np.concatenate((left, right)) > rest - LAW_RANGE_V
    if lag is not None:
        near &= np.abs(np.concatenate(lag)) < SWEEP_LAG_V
    measured = np.concatenate((left, right))

    def residual(parameters):
        current, slope = np.exp(parameters[:2])
        fold = np.where(np.abs(curve.current) < 2 * current, curve.current / 2,
                        np.sign(curve.current) * (np.abs(curve.current) - current))
        imbalance = np.minimum(np.abs(fold) / current, 1.0)
        loss = parameters[2] * imbalance ** 2 * (1 - imbalance)
        share = np.concatenate((1 - fold / current - loss, 1 + fold / current - loss))
        # A side left with under a third of its current is near its floor, off the law. The sweep's
        # 1 mV points reach into that knee, where the law missed by 9 to 11 mV at ss_cold.
        used = near & (share > LAW_SHARE)
        return np.where(used, rest + slope * np.log(np.maximum(share, LAW_SHARE)) - measured, 0.0)

    result = least_squares(residual, [np.log(2e-6), np.log(0.04), 0.0],
                           bounds=([-np.inf, -np.inf, -2.0], [np.inf, np.inf, 4.0]))
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > LAW_LIMIT_V:
        raise ModelError(f"folding nodes: the cascode law misses x1 and x2 by {worst * 1e3:.1f} mV")
    current, slope = np.exp(result.x[:2])
    return FoldingNodes(current=float(current), slope=float(slope), rest=float(rest),
                        pole_left_hz=pole_left_hz, pole_right_hz=pole_right_hz,
                        floor_left=float(left.min()), floor_right=float(right.min()), loss=float(result.x[2]))


# LOAD MIRROR
def fit_load_mirror_law(curve, folding, gate, lag):
    """spec, knee and slope of y1's law, from y1 along the static sweep and the current that the
    fold leaves the left cascode there, i0 - a. The common loss is left out: with it, the law's
    droop missed y1 by 21 mV rms at ss_cold in the low-power mode, against 11 to 13 mV without.

    Where the left side is starved y1 falls off the law onto its floor, so only points where the
    side keeps a tenth of its current are fitted, up to three times its current at rest. What
    matters is the droop, and far above rest y1 is a fast node. Points where the ramps up and
    down disagree by lag, near the fall onto the floor, are left out.
    """
    gate = np.asarray(gate, dtype=float)
    if gate.shape != curve.out.shape or np.shape(lag) != curve.out.shape:
        raise ModelError("load mirror: y1 is not on the static sweep's points")
    passed = folding.current - np.array([folding.split(value) for value in curve.current])
    used = ((passed > MIRROR_LAW_RANGE[0] * folding.current) & (passed < MIRROR_LAW_RANGE[1] * folding.current)
            & (np.abs(lag) < SWEEP_LAG_V))
    if used.sum() < 10:
        raise ModelError("load mirror: under ten points of the static sweep carry current through y1")
    level, current = gate[used], passed[used]
    rest = float(np.interp(folding.current, current[np.argsort(current)], level[np.argsort(current)]))

    def residual(parameters):
        law = LoadMirror(spec=np.exp(parameters[0]), knee=parameters[1], slope=np.exp(parameters[2]),
                         capacitance=1.0)
        return np.log(law.current(level) / current)

    result = least_squares(residual, [np.log(folding.current), rest, np.log(0.05)])
    worst = float(np.max(np.abs(result.fun)))
    if not result.success or worst > MIRROR_LAW_LIMIT:
        raise ModelError(f"load mirror: the law misses the current through y1 by {100 * worst:.0f}%")
    return float(np.exp(result.x[0])), float(result.x[1]), float(np.exp(result.x[2]))


def fit_load_mirror_capacitance(law, folding, time, left, gate, start):
    """Capacitance of y1 from its droop after the input step of the onset run.

    y1 is driven by the current that x1's cascode passes, taken from the run's own x1, and
    follows C dy/dt = i(x1) - i(y1). Matching y1 over the droop fits the charge that M9 drains
    while x1 is starved.
    """
    time = np.asarray(time, dtype=complex).real
    left = np.asarray(left, dtype=complex).real
    gate = np.asarray(gate, dtype=complex).real
    window = (time >= start) & (time <= start + MIRROR_SPAN)
    if window.sum() < 10:
        raise ModelError("load mirror: the onset run ends before y1's droop")
    grid = np.linspace(start, start + MIRROR_SPAN, MIRROR_POINTS)
    measured = np.interp(grid, time, gate)
    if np.ptp(measured) < MIRROR_SWING_V:
        raise ModelError(f"load mirror: y1 moves by {np.ptp(measured) * 1e3:.0f} mV in the onset run, "
                         f"too little to fit its capacitance")

    def trajectory(capacitance):
        def rate(moment, state):
            return [(folding.cascode(np.interp(moment, time, left)) - law.current(state[0])) / capacitance]
        solution = solve_ivp(rate, (grid[0], grid[-1]), [measured[0]], method="LSODA", t_eval=grid,
                             rtol=1e-6, atol=1e-9, max_step=MIRROR_SPAN / 300)
        if not solution.success or solution.y.shape[1] != grid.size:
            return np.full_like(grid, np.inf)
        return solution.y[0]

    result = minimize_scalar(lambda logc: float(np.sum((trajectory(np.exp(logc)) - measured) ** 2)),
                             bounds=np.log(MIRROR_CAPACITANCE_RANGE), method="bounded",
                             options={"xatol": 1e-3})
    capacitance = float(np.exp(result.x))
    miss = float(np.sqrt(np.mean((trajectory(capacitance) - measured) ** 2)))
    if not result.success or miss > MIRROR_FIT_LIMIT_V:
        raise ModelError(f"load mirror: the droop of y1 is missed by {miss * 1e3:.0f} mV rms")
    return capacitance


def fit_junction(step, ramp, time, current):
    """cj of the folding nodes that gives the held buffer the current of its recovery run.

    The run starts from rest at the start level: inp steps at t = 0 and out is ramped onto the
    final level at the model's slew rate, so the starved node falls, the gates part and all of
    them come back as in the follower's own step. The current is compared over the whole run,
    which fits the time the node takes to fall and to charge back, and that sets the overshoot.
    cj runs up to the node's whole capacitance at rest, where the cascode's channel holds no
    charge. How well the model then settles is judged by the model row itself, against the
    transistors.
    """
    time = np.asarray(time, dtype=complex).real
    current = np.asarray(current, dtype=complex).real
    end = ramp.times[-1]
    if time[0] > 1e-9 or time[-1] < end - 1e-9:
        raise ModelError("recovery: the run does not cover its ramp and hold")
    grid = np.linspace(0.0, end, RECOVERY_POINTS)
    measured = np.interp(grid, time, current)
    folding = step.folding
    highest = min(folding.capacitance(folding.pole_left_hz), folding.capacitance(folding.pole_right_hz))

    def recovery(junction):
        trial = replace(step, folding=replace(folding, junction=junction))
        model_time, _, model_current = trial.simulate(end, forced=ramp, points=2001)
        return np.interp(grid, model_time, model_current)

    result = minimize_scalar(lambda junction: float(np.sum((recovery(junction) - measured) ** 2)),
                             bounds=(0.02 * highest, highest), method="bounded",
                             options={"xatol": 1e-17})
    if not result.success:
        raise ModelError(f"recovery: the fit of cj did not converge: {result.message}")
    return float(result.x)


def recovery_ramp(step):
    """out of the recovery run, from the input edge at t = 0: at the model's slew rate from the start
    level to the final level, then held."""
    size = step.final - step.start
    arrive = abs(size) / step.slew_rate()
    stop = arrive + max(2 * arrive, RECOVERY_HOLD)
    return Ramp(times=(0.0, arrive, stop), levels=(step.start, step.final, step.final))


def recovery_settings(steps):
    """The arrival of each ramp and the end of each run, in s from the start of the recovery deck's
    runs, in the order of RECOVERY_EDGES."""
    ramps = [recovery_ramp(steps[edge]) for edge in RECOVERY_EDGES]
    return {"arrivals": " ".join(f"{RECOVERY_EDGE + ramp.times[1]:.6e}" for ramp in ramps),
            "stops": " ".join(f"{RECOVERY_EDGE + ramp.times[2]:.6e}" for ramp in ramps)}


# MIRROR GATES
def fit_gate_slope(gates, step, time, left, right):
    """Slope of the mirrors' diode law, from g3 and g4 after the input step of the onset run, out
    held at the start level.

    Both gates run from where they are past the edge's kick towards their levels on the static
    sweep at the start, one pulled and one drooping, and the slope that fits both is taken.
    """
    edge = 0.5 * (ONSET_EDGE[0] + ONSET_EDGE[1])
    time = np.asarray(time, dtype=complex).real - edge
    levels = [np.asarray(gate, dtype=complex).real for gate in (left, right)]
    if time[-1] < ONSET_SPAN or time[0] > GATE_DELAY:
        raise ModelError("mirror gates: the onset run does not cover the span after its input step")
    grid = np.linspace(GATE_DELAY, ONSET_SPAN, GATE_POINTS)
    measured = np.concatenate([np.interp(grid, time, level) for level in levels])
    swing = max(np.ptp(np.interp(grid, time, level)) for level in levels)
    if swing < GATE_SWING_V:
        raise ModelError(f"mirror gates: g3 and g4 move by {swing * 1e3:.0f} mV in the onset run, too little "
                         f"to fit their law")
    first = [float(np.interp(GATE_DELAY, time, level)) for level in levels]
    pole_hz = step.transconductance.pole_hz

    def trajectory(slope):
        trial = replace(gates, slope=slope)
        solution = solve_ivp(lambda moment, state: trial.rates(state[0], state[1], step.start, pole_hz),
                             (grid[0], grid[-1]), first, t_eval=grid, method="LSODA", rtol=1e-6, atol=1e-9)
        if not solution.success or solution.y.shape[1] != grid.size:
            return np.full(measured.shape, np.inf)
        return np.concatenate(solution.y)

    result = minimize_scalar(lambda log: float(np.sum((trajectory(np.exp(log)) - measured) ** 2)),
                             bounds=np.log(GATE_SLOPE_RANGE), method="bounded", options={"xatol": 1e-3})
    slope = float(np.exp(result.x))
    miss = float(np.sqrt(np.mean((trajectory(slope) - measured) ** 2)))
    if not result.success or miss > GATE_FIT_LIMIT * swing:
        raise ModelError(f"mirror gates: the diode law misses g3 and g4 by {miss * 1e3:.0f} mV rms of a "
                         f"{swing * 1e3:.0f} mV swing")
    return replace(gates, slope=slope)


# ONSET
def _check_onset_input(time, stimulus, start, final, what):
    before = time < ONSET_EDGE[0]
    after = time > ONSET_EDGE[1]
    if not before.any() or not after.any() or time[-1] < ONSET_EDGE[1] + ONSET_SPAN:
        raise ModelError(f"{what}: the onset run does not cover the input step and its span")
    if np.max(np.abs(stimulus[before] - start)) > 1e-3 or np.max(np.abs(stimulus[after] - final)) > 1e-3:
        raise ModelError(f"{what}: the input of the onset run does not step from {start:g} V to "
                         f"{final:g} V at {ONSET_EDGE[0] * 1e9:.0f} ns")


def fit_onset(step, time, stimulus, current):
    """The held buffer's current after the input step, less what the model gives for the same run."""
    time = np.asarray(time, dtype=complex).real
    current = np.asarray(current, dtype=complex).real
    _check_onset_input(time, np.asarray(stimulus, dtype=complex).real, step.start, step.final, "onset")
    before = time < ONSET_EDGE[0]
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


def fit_output(frequency, admittance, switch_closed):
    """Conductance, own capacitance, Cc and Rz of out from its admittance with the inputs held, and
    what holds Cc's bottom plate.

    With the Rz switch closed the plate sits on vss. With it open, in the low-power mode, the two
    lp units of Rz hold the plate, and the plate's own capacitance shunts them.
    """
    conductance, capacitance = _lowest(frequency, admittance, "output admittance", conductance=True)
    if switch_closed:
        conductance, capacitance, cc, rz = _fit_admittance(
            frequency, admittance, "output admittance",
            lambda s, g, c, cc, rz: g + s * c + s * cc / (1 + s * rz * cc),
            [conductance, 0.1e-12, capacitance, 5e3])
        return OutputNode(conductance=conductance, capacitance=capacitance, cc=cc, rz=rz)
    conductance, capacitance, cc, rz, rb, cb = _fit_admittance(
        frequency, admittance, "output admittance",
        lambda s, g, c, cc, rz, rb, cb: g + s * c + s * cc / (1 + s * cc * (rz + rb / (1 + s * rb * cb))),
        [conductance, 0.1e-12, capacitance, 5e3, 5e3, 0.3e-12])
    return OutputNode(conductance=conductance, capacitance=capacitance, cc=cc, rz=rz, bottom_resistance=rb,
                      bottom_capacitance=cb)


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
def static_sweep(time, out, vectors):
    """The vectors of the sweep run at the points of SWEEP_GRID, each as the mean of the ramp up and
    the ramp down, and as their difference."""
    time = np.asarray(time, dtype=complex).real
    out = np.asarray(out, dtype=complex).real
    low, high = SWEEP_LEVELS
    expected = np.interp(time, (0.0,) + SWEEP_TIMES, (low, low, high, high, low))
    if time[-1] < SWEEP_TIMES[-1] * (1 - 1e-6) or np.max(np.abs(out - expected)) > 1e-3:
        raise ModelError("static sweep: out does not follow the ramp up and down that the model assumes")
    ramps = ((time >= SWEEP_TIMES[0]) & (time <= SWEEP_TIMES[1]),
             (time >= SWEEP_TIMES[2]) & (time <= SWEEP_TIMES[3]))
    means, differences = [], []
    for vector in vectors:
        vector = np.asarray(vector, dtype=complex).real
        up, down = (np.interp(SWEEP_GRID, *_ascending(out[ramp], vector[ramp])) for ramp in ramps)
        means.append(0.5 * (up + down))
        differences.append(up - down)
    return means, differences


def _ascending(level, vector):
    order = np.argsort(level)
    return level[order], vector[order]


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
def edge_name(edge):
    start, final = edge
    return f"{'rising' if final > start else 'falling'} {start:g} to {final:g} V"


def partner(edge):
    """The other edge of the same step."""
    if edge[::-1] not in EDGES:
        raise ModelError(f"the {edge_name(edge)} edge has no partner among the edges the blocks deck runs")
    return edge[::-1]


def _node(plot, names, path):
    """The one vector of plot that names one of the spellings of a node."""
    found = [name for name in names if f"v({name})" in plot]
    if len(found) != 1:
        raise ModelError(f"{path}: plot {plot.plotname!r} holds {len(found)} of the vectors "
                         f"{', '.join(names)}, not one")
    return plot[f"v({found[0]})"]


def _read_checked(path, expected, what):
    plots = read_plots(path)
    names = tuple(plot.plotname for plot in plots)
    if names != expected:
        raise ModelError(f"{path}: holds the plots {', '.join(names) or 'none'}, not {len(expected)} {what}")
    return plots


def switch_closed(operating, path, name):
    """Whether the Rz switch is closed, from its gate lpb in the operating point of an edge."""
    supply = float(operating["v(vdd)"].real[0])
    gate = float(operating["v(lpb)"].real[0])
    if supply <= 0 or 0.1 * supply < gate < 0.9 * supply or not -0.1 * supply < gate < 1.1 * supply:
        raise ModelError(f"{path}: lpb sits at {gate:.3f} V with vdd at {supply:.3f} V in the {name} edge's "
                         f"operating point, neither low nor high")
    return gate > 0.5 * supply


def read_blocks(path):
    """One Step for each edge of EDGES, keyed by its (start, final), from the blocks deck's raw file.
    cj and the onset come later, from the recovery runs (read_recovery)."""
    count = len(PLOTS_PER_EDGE)
    plots = _read_checked(path, PLOTS_PER_EDGE * len(EDGES),
                          f"in the order {', '.join(PLOTS_PER_EDGE)} for each edge")
    steps = {}
    for index, edge in enumerate(EDGES):
        start, final = edge
        name = edge_name(edge)
        operating, transconductance, output, gate, large, onset_run = plots[count * index:count * (index + 1)]
        held = float(operating["v(out)"].real[0])
        if abs(held - final) > 1e-3:
            raise ModelError(f"{path}: the blocks of the {name} edge ran with out at {held:.4f} V, "
                             f"not at {final:g} V")

        # FOLDING NODES
        gate_frequency = gate["frequency"].real
        pole_left = fit_node_pole(gate_frequency, gate["v(xcore.x1)"], gate["v(vcpo_core)"])
        pole_right = fit_node_pole(gate_frequency, gate["v(xcore.x2)"], gate["v(vcpo_core)"])
        (current, left, right, gate, left_mirror, right_mirror), (_, left_lag, right_lag, lag, _, _) = static_sweep(
            large["time"], large["v(out)"],
            (large["i(vmeter)"], large["v(xcore.x1)"], large["v(xcore.x2)"], _node(large, Y1_NAMES, path),
             large["v(xcore.g3)"], large["v(xcore.g4)"]))
        curve, order = static_curve(SWEEP_GRID, current, final)
        folding = fit_folding(curve, left[order], right[order], pole_left, pole_right,
                              lag=(left_lag[order], right_lag[order]))

        # LOAD MIRROR
        spec, knee, slope = fit_load_mirror_law(curve, folding, gate[order], lag[order])
        law = LoadMirror(spec=spec, knee=knee, slope=slope, capacitance=1.0)
        # y1 droops only on a rising edge, so a falling edge takes its capacitance from the
        # rising edge of its own step.
        rising = index if final > start else EDGES.index(partner(edge))
        droop = plots[count * (rising + 1) - 1]
        _check_onset_input(droop["time"].real, droop["v(src)"].real, *EDGES[rising], name)
        capacitance = fit_load_mirror_capacitance(law, folding, droop["time"], droop["v(xcore.x1)"],
                                                  _node(droop, Y1_NAMES, path), ONSET_EDGE[1] + MIRROR_DELAY)
        mirror = replace(law, capacitance=capacitance)

        # inn is the inverting input, so the current it drives into out is the negative of i(vmeter).
        frequency = transconductance["frequency"].real
        drive = transconductance["v(inn)"]
        held = output["v(inn)"] / output["v(out)"]
        if np.max(np.abs(held)) > 1e-6:
            raise ModelError(f"{path}: inn moves with out in the output admittance run of the {name} edge")
        paths = paths_response(pole_left, pole_right)
        gates = MirrorGates(out=curve.out, left=left_mirror[order], right=right_mirror[order],
                            fold=np.array([folding.split(value) for value in curve.current]), rest=curve.rest())
        step = Step(
            start=start, final=final,
            transconductance=fit_transconductance(frequency, transconductance["i(vmeter)"], -drive, paths,
                                                  min(pole_left, pole_right)),
            folding=folding,
            mirror=mirror,
            output=fit_output(output["frequency"].real, -output["i(vmeter)"] / output["v(out)"],
                              switch_closed(operating, path, name)),
            inn=fit_input_pin(frequency, -transconductance["i(vinn)"] / drive),
            sampler=fit_sampler(frequency, -transconductance["i(vsample)"]),
            curve=curve,
            gates=gates)

        # MIRROR GATES
        _check_onset_input(onset_run["time"].real, onset_run["v(src)"].real, start, final, name)
        gates = fit_gate_slope(gates, step, onset_run["time"], onset_run["v(xcore.g3)"], onset_run["v(xcore.g4)"])
        steps[edge] = replace(step, gates=gates)
    return steps


def read_recovery(steps, blocks_path, path):
    """The steps with cj, from the recovery deck's raw file, and then the onset, from the blocks
    deck's.

    x1 and x2 are drawn alike, so they share cj. It is fitted where x2 alone charges back into out,
    on the falling edges, and the rising edge of the same step takes it. Behind x1 the recovery
    also holds y1, which a fit of x1 alone would take as more junction.
    """
    plots = _read_checked(path, ("Transient Analysis",) * len(RECOVERY_EDGES),
                          "transient runs, one for each falling edge")
    junctions = {}
    for plot, edge in zip(plots, RECOVERY_EDGES):
        ramp = recovery_ramp(steps[edge])
        time = plot["time"].real - RECOVERY_EDGE
        _check_recovery_input(time, plot["v(src)"].real, plot["v(out)"].real, ramp, edge_name(edge))
        after = time >= 0
        junctions[edge] = fit_junction(steps[edge], ramp, time[after], plot["i(vmeter)"].real[after])

    # ONSET
    blocks = read_plots(blocks_path)
    count = len(PLOTS_PER_EDGE)
    if len(blocks) != count * len(EDGES):
        raise ModelError(f"{blocks_path}: holds {len(blocks)} plots, not {count * len(EDGES)}")
    finished = {}
    for index, edge in enumerate(EDGES):
        step = steps[edge]
        junction = junctions[edge if edge[1] < edge[0] else partner(edge)]
        step = replace(step, folding=replace(step.folding, junction=junction))
        onset_run = blocks[count * (index + 1) - 1]
        onset = fit_onset(step, onset_run["time"], onset_run["v(src)"], onset_run["i(vmeter)"])
        finished[edge] = replace(step, onset=onset)
    return finished


def _check_recovery_input(time, stimulus, out, ramp, name):
    """The recovery run of an edge must step inp at its edge and hold out on its ramp."""
    start, final = ramp.levels[0], ramp.levels[-1]
    before = time < -1e-9
    after = time > 1e-9
    if not before.any() or time[-1] < ramp.times[-1] - 1e-9:
        raise ModelError(f"the recovery run of the {name} edge does not cover its ramp and hold")
    if (np.max(np.abs(stimulus[before] - start)) > 1e-3 or np.max(np.abs(stimulus[after] - final)) > 1e-3
            or np.max(np.abs(out[before] - start)) > 1e-3):
        raise ModelError(f"the recovery run of the {name} edge does not step inp from {start:g} V to "
                         f"{final:g} V from rest")
    ramped = np.array([ramp(moment) for moment in time[~before]])
    if np.max(np.abs(out[~before] - ramped)) > 1e-3:
        raise ModelError(f"the recovery run of the {name} edge does not hold out on the ramp that the "
                         f"model assumes")


def read_noise(plot):
    """The buffer's input-referred noise density from the noise plot of the step deck."""
    frequency, density = _checked_sweep(plot["frequency"], plot["inoise_spectrum"], "input noise")
    if np.any(density.real <= 0):
        raise ModelError("input noise: the density is not positive")
    return NoiseDensity(frequency=frequency, density=density.real)
