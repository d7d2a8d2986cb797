"""Settling, gain error and noise of the follower, from its block parameters."""

from dataclasses import dataclass

import control
import numpy as np
from scipy.integrate import solve_ivp, trapezoid

from measure.settling import Edge as StimulusEdge
from measure.settling import measure_edge

BOLTZMANN = 1.380649e-23
FLOOR_KNEE_V = 0.02


class ModelError(Exception):
    """The model cannot be built or solved from the parameters it was given."""


def _omega(hertz):
    return 2 * np.pi * hertz


@dataclass(frozen=True)
class Transconductance:
    """The quad and mirrors up to the folding nodes, gm (1 - s/wz) / (1 + s/wg)."""
    gm: float                # S, short-circuit Gm at DC
    pole_hz: float           # mirror gates g3 and g4, with y1
    zero_hz: float           # right half-plane, the quad's gate-drain feedthrough

    def shape(self):
        """The mirror path's transfer, unity at DC."""
        s = control.tf("s")
        return (1 - s / _omega(self.zero_hz)) / (1 + s / _omega(self.pole_hz))


@dataclass(frozen=True)
class FoldingNodes:
    """x1 and x2 at the sources of the cascodes M5 and M6, which pass i = i0 exp((v - rest)/slope).

    A node holds c(v) = cj + tau i(v)/slope, its junctions and wiring plus the cascode's channel
    charge, so that c(rest) = i0 / (2 pi f slope) for its pole f. In slewing the starved node
    falls to its floor, where the cascode holds almost no charge, and must be charged back
    before its cascode carries current again.

    At part imbalance both sides carry loss i0 s^2 (1 - s) less than i0 -+ a, with s = |a|/i0,
    which leaves u = 2a and vanishes at rest and where one side starves.
    """
    current: float           # A, quiescent current of each cascode
    slope: float             # V, of the cascode's exponential law
    rest: float              # V, x1 and x2 at rest
    pole_left_hz: float      # x1
    pole_right_hz: float     # x2
    floor_left: float        # V, lowest x1 on the static sweep
    floor_right: float       # V, lowest x2 on the static sweep
    junction: float = 0.0    # F, cj of each node
    loss: float = 0.0        # common loss at part imbalance, in i0

    def capacitance(self, pole_hz):
        """Node capacitance at rest."""
        return self.current / (_omega(pole_hz) * self.slope)

    def transit(self, pole_hz):
        """tau, the cascode's channel charge over its current."""
        return (self.capacitance(pole_hz) - self.junction) * self.slope / self.current

    def shape(self):
        """Small-signal transfer of the two nodes to out, unity at DC."""
        s = control.tf("s")
        return 0.5 / (1 + s / _omega(self.pole_left_hz)) + 0.5 / (1 + s / _omega(self.pole_right_hz))

    def split(self, current):
        """The fold current a that each side gains or loses, from the static current into out.

        Both sides carry i0 + a and i0 - a, so u = 2a until one side is starved, then u = i0 + |a|.
        """
        if abs(current) < 2 * self.current:
            return current / 2
        return np.sign(current) * (abs(current) - self.current)

    def common_loss(self, fold):
        share = min(abs(fold) / self.current, 1.0)
        return self.loss * self.current * share ** 2 * (1 - share)

    def cascode(self, level):
        exponent = min((level - self.rest) / self.slope, 20.0)
        return self.current * np.exp(exponent)

    def rates(self, fold_left, fold_right, left, right):
        """dx1/dt, dx2/dt and the currents that the two cascodes pass, for the fold that each side
        carries."""
        rates, passed = [], []
        for level, fold, sign, floor, pole in ((left, fold_left, -1, self.floor_left, self.pole_left_hz),
                                               (right, fold_right, 1, self.floor_right, self.pole_right_hz)):
            through = self.cascode(level)
            into = self.current + sign * fold - self.common_loss(fold) - through
            # The quad device under a starved node leaves saturation, so its pull fades at the floor.
            if into < 0:
                into *= 1 - np.exp(-max(level - floor, 0.0) / FLOOR_KNEE_V)
            rates.append(into / (self.junction + self.transit(pole) * through / self.slope))
            passed.append(through)
        return rates[0], rates[1], passed[0], passed[1]


@dataclass(frozen=True)
class MirrorGates:
    """g3 and g4, the gates of the recycling mirrors, as nodes.

    Along the static sweep each gate has a level and the fold a value, so each side's fold is read
    from its own gate: g3 rising starves x1, g4 rising starves x2. A gate follows the diode law
    i = i_rest exp(-(v - rest)/slope) of its mirror and holds the capacitance that puts its pole at
    the mirror pole at rest:

        dv/dt = 2 pi f slope (exp(-(v - rest)/slope) - exp(-(target - rest)/slope))

    with the target its level on the static sweep at the present out. A gate whose pull has gone
    droops as the log of time, and one far above its target comes back at the rate that its
    target's current allows. Without a slope the gates stay linear, dv/dt = 2 pi f (target - v).
    """
    out: np.ndarray          # V, the static sweep, ascending
    left: np.ndarray         # V, g3 along it
    right: np.ndarray        # V, g4 along it
    fold: np.ndarray         # A, the static fold along it
    rest: float              # V, out at rest
    slope: float = None      # V, of the mirrors' diode law

    def __post_init__(self):
        shapes = {np.shape(self.out), np.shape(self.left), np.shape(self.right), np.shape(self.fold)}
        if len(shapes) != 1 or np.ndim(self.out) != 1 or len(self.out) < 10:
            raise ModelError("mirror gates: g3, g4 and the fold are not on the static sweep's points")
        if not all(np.all(np.isfinite(vector)) for vector in (self.out, self.left, self.right, self.fold)):
            raise ModelError("mirror gates: a value is not finite")
        # The fold must grow as g3 rises and fall as g4 rises, so each map is made monotonic.
        order = np.argsort(self.left)
        object.__setattr__(self, "_left_map", (self.left[order], np.maximum.accumulate(self.fold[order])))
        order = np.argsort(self.right)
        object.__setattr__(self, "_right_map", (self.right[order], np.minimum.accumulate(self.fold[order])))

    def targets(self, out):
        """g3 and g4 on the static sweep at out."""
        return float(np.interp(out, self.out, self.left)), float(np.interp(out, self.out, self.right))

    def folds(self, left, right):
        """The fold of the left side at g3 = left, and of the right side at g4 = right."""
        return float(np.interp(left, *self._left_map)), float(np.interp(right, *self._right_map))

    def rates(self, left, right, out, pole_hz):
        """dg3/dt and dg4/dt."""
        omega = 2 * np.pi * pole_hz
        result = []
        for level, target, rest in zip((left, right), self.targets(out), self.targets(self.rest)):
            if self.slope is None:
                result.append(omega * (target - level))
                continue
            pull_up = np.exp(-min((level - rest) / self.slope, 50.0))
            pull_down = np.exp(-min((target - rest) / self.slope, 50.0))
            result.append(float(omega * self.slope * (pull_up - pull_down)))
        return result


@dataclass(frozen=True)
class LoadMirror:
    """y1, the gate of the NMOS load mirror M9 and M10 behind the left cascode M5.

    y1 takes the current that M5 passes, and M10 sinks the same current from out. Its law is
    i = spec ln(1 + exp((y - knee) / (2 slope)))^2, exponential in weak inversion and square in
    strong. While x1 is starved, y1 droops through M9 alone, and it must be charged back through
    M5 before M10 sinks again.
    """
    spec: float              # A
    knee: float              # V
    slope: float             # V, n kT/q in weak inversion
    capacitance: float       # F, at y1

    def current(self, level):
        return self.spec * np.logaddexp(0.0, (level - self.knee) / (2 * self.slope)) ** 2

    def level(self, current):
        """y1 that carries current, the inverse of the law."""
        if current <= 0:
            raise ModelError(f"load mirror: no level carries {current:.3g} A")
        return float(self.knee + 2 * self.slope * np.log(np.expm1(np.sqrt(current / self.spec))))

    def conductance(self, level):
        argument = (level - self.knee) / (2 * self.slope)
        logistic = 0.5 * (1 + np.tanh(argument / 2))
        return float(self.spec * np.logaddexp(0.0, argument) * logistic / self.slope)

    def pole_hz(self, current):
        """y1's pole while it carries current."""
        return self.conductance(self.level(current)) / _omega(self.capacitance)


@dataclass(frozen=True)
class OutputNode:
    """Admittance of out with the inputs held, Y(s) = g + s cp + 1 / (rz + 1/(s cc) + zb), where
    zb = rb / (1 + s rb cb) is what holds Cc's bottom plate: the lp units of Rz and the plate's own
    capacitance while lp is high, the closed switch otherwise."""
    conductance: float       # S
    capacitance: float       # F, out's own
    cc: float                # F
    rz: float                # Ohm
    bottom_resistance: float = 0.0    # Ohm, rb
    bottom_capacitance: float = 0.0   # F, cb

    def admittance(self):
        s = control.tf("s")
        bottom = self.bottom_resistance / (1 + s * self.bottom_resistance * self.bottom_capacitance)
        return (self.conductance + s * self.capacitance
                + s * self.cc / (1 + s * self.cc * (self.rz + bottom)))


@dataclass(frozen=True)
class InputPin:
    """Admittance of inn with out held, Y(s) = s c + s ct / (1 + s rt ct), part of it behind node t."""
    capacitance: float       # F, straight to AC ground
    tail_capacitance: float  # F, behind the tail node's resistance
    tail_resistance: float   # Ohm

    def admittance(self):
        s = control.tf("s")
        return (s * self.capacitance
                + s * self.tail_capacitance / (1 + s * self.tail_resistance * self.tail_capacitance))


@dataclass(frozen=True)
class Sampler:
    """The SAR's switch and capacitor, Y(s) = s stray + s cs / (1 + s rsw cs)."""
    resistance: float        # Ohm, switch closed
    capacitance: float       # F, the sampling capacitor
    stray: float             # F, the switch's own capacitance on out

    def admittance(self):
        s = control.tf("s")
        return s * self.stray + s * self.capacitance / (1 + s * self.resistance * self.capacitance)

    def to_hold(self):
        """v(hold)/v(out)."""
        s = control.tf("s")
        return 1 / (1 + s * self.resistance * self.capacitance)


@dataclass(frozen=True)
class StaticCurve:
    """Current into out with inp at the final level and inn on out, against out."""
    out: np.ndarray          # V, ascending
    current: np.ndarray      # A

    def __call__(self, level):
        # Beyond the swept range the end slopes carry on, so an overshoot is not clamped.
        if level < self.out[0]:
            slope = (self.current[1] - self.current[0]) / (self.out[1] - self.out[0])
            return self.current[0] + slope * (level - self.out[0])
        if level > self.out[-1]:
            slope = (self.current[-1] - self.current[-2]) / (self.out[-1] - self.out[-2])
            return self.current[-1] + slope * (level - self.out[-1])
        return float(np.interp(level, self.out, self.current))

    def rest(self):
        """The out level at which no current flows, the follower's final value."""
        positive = self.current > 0
        changes = np.flatnonzero(positive[:-1] & ~positive[1:])
        if changes.size != 1 or positive[1:][changes[0]:].any():
            raise ModelError("the static current does not fall through zero exactly once")
        index = changes[0]
        low, high = self.out[index], self.out[index + 1]
        first, second = self.current[index], self.current[index + 1]
        return float(low + first * (high - low) / (first - second))

    def limit(self, start):
        """The slewing current, largest in size between start and rest."""
        rest = self.rest()
        inside = (self.out >= min(start, rest)) & (self.out <= max(start, rest))
        if not inside.any():
            raise ModelError("no point of the static curve lies between start and rest")
        return float(self.current[inside][np.argmax(np.abs(self.current[inside]))])


@dataclass(frozen=True)
class Onset:
    """Current that the buffer gives out beyond the model just after an input step, out held."""
    time: np.ndarray         # s from the input edge
    current: np.ndarray      # A

    def __call__(self, time):
        return float(np.interp(time, self.time, self.current, left=0.0, right=0.0))


@dataclass(frozen=True)
class Step:
    """One edge of the follower, with the blocks linearised at its final level."""
    start: float             # V, out before the edge
    final: float             # V, inp after the edge
    transconductance: Transconductance
    folding: FoldingNodes
    mirror: LoadMirror
    output: OutputNode
    inn: InputPin
    sampler: Sampler
    curve: StaticCurve
    gates: MirrorGates
    onset: Onset = None

    # Cc is held as the voltage across it and that of its bottom plate
    STATES = ("g3", "g4", "x1", "x2", "y1", "out", "cc", "bottom", "pin", "hold")

    # SMALL-SIGNAL LOOP
    def load(self):
        """Everything that out drives in the follower, inn included."""
        return self.output.admittance() + self.inn.admittance() + self.sampler.admittance()

    def loop_gain(self):
        """T(s) = Gm(s) / (Y_out(s) + Y_inn(s) + Y_sampler(s)), the follower's loop broken at inn."""
        gm = self.transconductance
        return gm.gm * gm.shape() * self.folding.shape() / self.load()

    def closed_loop(self):
        """v(hold)/v(inp) of the follower."""
        return control.feedback(self.loop_gain(), 1) * self.sampler.to_hold()

    def margins(self):
        """Unity-gain frequency in Hz and phase margin in degrees."""
        _, phase_margin, _, crossover = control.margin(self.loop_gain())
        if not np.isfinite(crossover) or not np.isfinite(phase_margin):
            raise ModelError("the loop gain has no unity crossing")
        return crossover / (2 * np.pi), phase_margin

    def dc_gain(self):
        return self.transconductance.gm / self.output.conductance

    def gain_error(self):
        """Static error of the follower, 1/(1 + A0)."""
        return 1 / (1 + self.dc_gain())

    def slew_rate(self):
        """V/s on the sampling capacitor, the slewing current over every capacitance it charges."""
        total = (self.output.capacitance + self.output.cc + self.inn.capacitance
                 + self.inn.tail_capacitance + self.sampler.stray + self.sampler.capacitance)
        return abs(self.curve.limit(self.start)) / total

    # LARGE-SIGNAL STEP
    def slewing(self, level):
        """How far the buffer still slews at out = level, as a share of its drive at the start."""
        share = self.curve(level) / self.curve(self.start)
        return float(np.clip(share, 0.0, 1.0))

    def simulate(self, duration, forced=None, points=6001):
        """Time, v(hold) and the current that out's source must give, from the edge at t = 0."""
        time, states, given = self.solve(duration, forced, points)
        return time, states[self.STATES.index("hold")], given

    def solve(self, duration, forced=None, points=6001):
        """Time, every state in the order of STATES and the current that out's source must give,
        from the edge at t = 0.

        The fold that the static curve sets reaches each side through its mirror gate, less the
        share the quad passes straight to the nodes (the fitted right-half-plane zero). forced, a
        function of time, holds out on a source in place of the follower, and the onset current
        is then left out, since it is measured with out held.
        """
        folding, mirror, output, inn, sampler, curve, gates = (self.folding, self.mirror, self.output, self.inn,
                                                               self.sampler, self.curve, self.gates)
        pole_hz = self.transconductance.pole_hz
        feedthrough = self.transconductance.pole_hz / self.transconductance.zero_hz
        c_out = output.capacitance + inn.capacitance + sampler.stray
        bottom = output.bottom_resistance > 0

        def currents(state, out):
            """The gates' and the nodes' rates and the buffer's current into out."""
            left_gate, right_gate, left, right, gate = state[:5]
            drive = folding.split(curve(out))
            left_fold, right_fold = ((1 + feedthrough) * fold - feedthrough * drive
                                     for fold in gates.folds(left_gate, right_gate))
            gate_rates = gates.rates(left_gate, right_gate, out, pole_hz)
            left_rate, right_rate, left_passed, right_passed = folding.rates(left_fold, right_fold, left, right)
            sunk = mirror.current(gate)
            return gate_rates + [left_rate, right_rate, (left_passed - sunk) / mirror.capacitance], right_passed - sunk

        def into_cc(out, across, plate):
            return (out - across - plate) / output.rz

        def derivative(time, state):
            out, across, plate, pin, hold = state[5:]
            if forced is not None:
                out = forced(time)
            rates, current = currents(state, out)
            if forced is None and self.onset is not None:
                current += self.onset(time) * self.slewing(out)
            through_cc = into_cc(out, across, plate)
            into_pin = (out - pin) / inn.tail_resistance
            into_sampler = (out - hold) / sampler.resistance
            out_rate = (current - through_cc - into_pin - into_sampler) / c_out
            plate_rate = ((through_cc - plate / output.bottom_resistance) / output.bottom_capacitance
                          if bottom else 0.0)
            return np.array(rates + [0.0 if forced is not None else out_rate, through_cc / output.cc, plate_rate,
                                     into_pin / inn.tail_capacitance, into_sampler / sampler.capacitance])

        initial = np.array(list(gates.targets(gates.rest)) + [folding.rest] * 2
                           + [mirror.level(folding.current), self.start, self.start, 0.0, self.start, self.start])
        times = np.linspace(0.0, duration, points)
        solution = solve_ivp(derivative, (0.0, duration), initial, method="LSODA", t_eval=times,
                             rtol=1e-8, atol=1e-10, max_step=duration / 3000)
        if not solution.success:
            raise ModelError(f"the step did not solve: {solution.message}")

        # Current into the source that holds out: the buffer's, less what Cc, Rz and inn draw.
        # The held buffer of the block run drives no sampler.
        given = np.zeros_like(solution.t)
        if forced is not None:
            for index, time in enumerate(solution.t):
                out = forced(time)
                state = solution.y[:, index]
                _, across, plate, pin, _ = state[5:]
                current = currents(state, out)[1]
                given[index] = (current - into_cc(out, across, plate) - (out - pin) / inn.tail_resistance
                                - (output.capacitance + inn.capacitance) * forced.rate(time))
        return solution.t, solution.y, given

    def response(self, duration, points=6001):
        """Time and v(hold) of the follower from the edge."""
        time, hold, _ = self.simulate(duration, points=points)
        return time, hold

    def settling(self, duration, tolerance=1e-3):
        """0.1% settling of v(hold), as the transistor bench measures it."""
        time, hold = self.response(duration)
        return measure_edge(time, hold, StimulusEdge(time=0.0), duration, tolerance=tolerance)


@dataclass(frozen=True)
class Ramp:
    """A piecewise-linear level on out, as a source in a block run holds it."""
    times: tuple             # s
    levels: tuple            # V

    def __call__(self, time):
        return float(np.interp(time, self.times, self.levels))

    def rate(self, time):
        index = int(np.clip(np.searchsorted(self.times, time, side="right") - 1, 0, len(self.times) - 2))
        return ((self.levels[index + 1] - self.levels[index])
                / (self.times[index + 1] - self.times[index]))


# NOISE
@dataclass(frozen=True)
class NoiseDensity:
    """Input-referred noise of the follower with its 1 kOhm source, from .noise."""
    frequency: np.ndarray    # Hz
    density: np.ndarray      # V/rtHz

    def integrated(self, low=10.0, high=1e6, transfer=None):
        """RMS from low to high, through |transfer(f)| where one is given."""
        inside = (self.frequency >= low) & (self.frequency <= high)
        if inside.sum() < 2:
            raise ModelError(f"the noise density holds under two points from {low:g} to {high:g} Hz")
        gain = 1.0
        if transfer is not None:
            response = control.frequency_response(transfer, 2 * np.pi * self.frequency[inside])
            gain = np.squeeze(response.magnitude)
        return float(np.sqrt(trapezoid((self.density[inside] * gain) ** 2, self.frequency[inside])))

    def sampled(self, step, temperature):
        """RMS held on the sampling capacitor: the input density through the closed loop to hold,
        over the whole run, and the switch's kT/C."""
        buffer_part = self.integrated(self.frequency[0], self.frequency[-1], step.closed_loop())
        switch_part = np.sqrt(BOLTZMANN * (temperature + 273.15) / step.sampler.capacitance)
        return float(np.hypot(buffer_part, switch_part))
