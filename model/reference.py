# ==============================================================================
# reference.py                  Event-driven loop, exact between DAC edges
# ==============================================================================
"""Continuous-time reference of the modulator loop.

Time is in clock periods Ts and every level in full-scale units. Between
events the loop matrix is constant and lower bidiagonal, so each propagator
entry is a divided difference of exp(z t) over the integrator poles (Opitz's
theorem), with a pole at 0 added for a step input and one at i*omega for a
sine. Close poles make the plain recurrence cancel, so each cluster of them is
summed as a Taylor series about its centre until the remainder is below
round-off. With every pole at zero the series is the exact polynomial.
"""

import math
from collections.abc import Mapping

import numpy as np

PARAMETERS = ("a1", "b1", "c2", "b2", "c0", "alpha", "A1", "A2",
              "omega1", "omega2", "o1", "oc", "v0")

STATE_NAMES = ("w1", "q1", "w2", "q2")

IDEAL = {
    "a1": 0.2, "b1": 0.2, "c2": 1 / 3, "b2": 1 / 6, "c0": 0.65 / 6,
    "alpha": 0.5, "A1": math.inf, "A2": math.inf,
    "omega1": math.inf, "omega2": math.inf,
    "o1": 0.0, "oc": 0.0, "v0": -1.0,
}

# 40 MHz unity gain at Ts = 78.125 ns
NOMINAL = dict(IDEAL, A1=2000.0, A2=2000.0,
               omega1=2 * math.pi * 40e6 * 78.125e-9,
               omega2=2 * math.pi * 40e6 * 78.125e-9)

# Poles closer than CLUSTER / (longest interval) share one Taylor series.
CLUSTER = 0.5
ROUNDOFF = 1e-17


class ReferenceError(ValueError):
    """A parameter or input that the reference loop cannot run with."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def check(params):
    if not isinstance(params, Mapping):
        raise ReferenceError("loop parameters must be a mapping of names to values")
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ReferenceError(f"loop parameters missing: {', '.join(missing)}")
    unknown = sorted(set(params) - set(PARAMETERS))
    if unknown:
        raise ReferenceError(f"unknown loop parameters: {', '.join(unknown)}")

    values = {}
    for name in PARAMETERS:
        try:
            values[name] = float(params[name])
        except (TypeError, ValueError):
            raise ReferenceError(f"{name} = {params[name]!r} is not a number") from None

    for name in ("a1", "b1", "c2", "b2", "c0", "o1", "oc"):
        if not math.isfinite(values[name]):
            raise ReferenceError(f"{name} = {values[name]} is not finite")
    for name in ("A1", "A2", "omega1", "omega2"):
        if not values[name] > 0.0:
            raise ReferenceError(f"{name} = {values[name]} must be positive (inf for ideal)")
    if not 0.0 <= values["alpha"] < 1.0:
        raise ReferenceError(f"alpha = {values['alpha']} lies outside [0, 1)")
    if values["v0"] not in (-1.0, 1.0):
        raise ReferenceError(f"v0 = {values['v0']} must be +1 or -1")
    return values


# ------------------------------------------------------------------------------
# Divided differences of the exponential
# ------------------------------------------------------------------------------

def clusters(points, reach):
    labels = list(range(len(points)))
    merged = True
    while merged:
        merged = False
        for i in range(len(points)):
            for j in range(i + 1, len(points)):
                if labels[i] != labels[j] and abs(points[i] - points[j]) <= reach:
                    old = labels[j]
                    labels = [labels[i] if label == old else label for label in labels]
                    merged = True
    order = sorted(range(len(points)), key=lambda index: (labels[index], index))
    return [points[index] for index in order], [labels[index] for index in order]


def cluster_series(points, tau, longest):
    centre = sum(points) / len(points)
    shifted = [point - centre for point in points]
    order = len(points) - 1
    radius = max(abs(value) for value in shifted) * longest

    # last kept power: the next term radius**p / p! is below round-off
    highest = 0
    bound = radius
    while bound > ROUNDOFF:
        highest += 1
        bound *= radius / (highest + 1)

    # complete homogeneous symmetric polynomials of the shifted poles
    complete = [1.0] + [0.0] * highest
    for value in shifted:
        for power in range(1, highest + 1):
            complete[power] = complete[power] + value * complete[power - 1]

    total = complete[highest] / math.factorial(order + highest) + 0.0 * tau
    for power in range(highest - 1, -1, -1):
        total = total * tau + complete[power] / math.factorial(order + power)
    if centre == 0:
        return total * tau ** order
    return total * tau ** order * np.exp(centre * tau)


def divided_difference(points, tau):
    """exp(z tau) divided over the points, for every tau in the array."""
    tau = np.asarray(tau, dtype=float)
    longest = float(np.max(tau)) if tau.size else 0.0
    reach = CLUSTER / longest if longest > 0 else math.inf
    ordered, labels = clusters(list(points), reach)

    table = {}
    count = len(ordered)
    for length in range(count):
        for first in range(count - length):
            last = first + length
            if labels[first] == labels[last]:
                table[first, last] = cluster_series(ordered[first:last + 1], tau, longest)
            else:
                table[first, last] = ((table[first + 1, last] - table[first, last - 1])
                                      / (ordered[last] - ordered[first]))
    return table[0, count - 1]


# ------------------------------------------------------------------------------
# Loop matrix
# ------------------------------------------------------------------------------

class Loop:
    """States in cascade order, each driven only by its predecessor."""

    def __init__(self, values):
        self.values = values
        self.names = ["w1"]
        self.poles = [-(values["a1"] + values["b1"]) / values["A1"]]
        self.couplings = []
        if math.isfinite(values["omega1"]):
            self.names.append("q1")
            self.poles.append(-values["omega1"])
            self.couplings.append(values["omega1"])
        self.names.append("w2")
        self.poles.append(-(values["c2"] + values["b2"]) / values["A2"])
        self.couplings.append(values["c2"])
        if math.isfinite(values["omega2"]):
            self.names.append("q2")
            self.poles.append(-values["omega2"])
            self.couplings.append(values["omega2"])
        self.poles = [pole + 0.0 for pole in self.poles]

        self.size = len(self.names)
        self.index = {name: self.names.index(name) for name in self.names}
        self.index.setdefault("q1", self.index["w1"])
        self.index.setdefault("q2", self.index["w2"])

    def entry(self, row, column, extra, tau):
        """Propagator entry, with extra poles 0 for a step and i*omega for a sine."""
        if row < column:
            return np.zeros(np.shape(tau))
        gain = math.prod(self.couplings[column:row])
        return gain * divided_difference(self.poles[column:row + 1] + list(extra), tau)

    def column(self, name, extra, tau):
        column = self.index[name]
        return np.stack([self.entry(row, column, extra, tau) for row in range(self.size)],
                        axis=-1)

    def matrix(self, extra, tau):
        return np.stack([self.column(name, extra, tau) for name in self.names], axis=-1)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def record_count(cycles, phase, delta, state, bits):
    counts = []
    if np.ndim(phase) == 1:
        counts.append(("phase", len(phase)))
    elif np.ndim(phase) > 1:
        raise ReferenceError("phase must be a number or one value per record")
    for name, array, width in (("delta", delta, cycles), ("bits", bits, cycles),
                               ("state", state, len(STATE_NAMES))):
        if array is None:
            continue
        shape = np.shape(array)
        if len(shape) not in (1, 2) or shape[-1] != width:
            raise ReferenceError(f"{name} has shape {shape}, expected ({width},) "
                                 f"or (records, {width})")
        if len(shape) == 2:
            counts.append((name, shape[0]))
    if not counts:
        return 1, True
    sizes = {count for _, count in counts}
    if len(sizes) > 1:
        listed = ", ".join(f"{name} {count}" for name, count in counts)
        raise ReferenceError(f"inputs disagree on the number of records: {listed}")
    records = sizes.pop()
    if records < 1:
        raise ReferenceError("no records")
    return records, False


def initial_state(loop, state, records):
    if state is None:
        return np.zeros((records, loop.size))
    given = np.broadcast_to(np.asarray(state, dtype=float), (records, len(STATE_NAMES)))
    if not np.all(np.isfinite(given)):
        raise ReferenceError("initial state is not finite")
    for lag, output in (("q1", "w1"), ("q2", "w2")):
        if lag not in loop.names:
            mismatch = given[:, STATE_NAMES.index(lag)] != given[:, STATE_NAMES.index(output)]
            if np.any(mismatch):
                raise ReferenceError(f"{lag} must equal {output} in the initial state "
                                     f"while its omega is infinite")
    return given[:, [STATE_NAMES.index(name) for name in loop.names]].copy()


def forced_bits(bits, records, cycles):
    if bits is None:
        return None
    forced = np.broadcast_to(np.asarray(bits, dtype=float), (records, cycles))
    if not np.all(np.isin(forced, (-1.0, 1.0))):
        raise ReferenceError("forced bits must be +1 or -1")
    return np.ascontiguousarray(forced.T)


def edge_tau(alpha, delta, records, cycles):
    """Time from each DAC edge to the next sampling instant."""
    if delta is None:
        return np.array([1.0 - alpha])
    delta = np.asarray(delta, dtype=float)
    if not np.all(np.isfinite(delta)):
        raise ReferenceError("delta is not finite")
    edge = alpha + delta
    late = np.flatnonzero(((edge < 0.0) | (edge >= 1.0)).ravel())
    if late.size:
        first = late[0] % cycles
        raise ReferenceError(f"DAC edge of cycle {first} at {edge.ravel()[late[0]]:.6f} Ts "
                             f"leaves its clock period [0, 1)")
    return np.broadcast_to(1.0 - edge, (records, cycles)).T.ravel()


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def simulate(params, cycles, dc=0.0, amplitude=0.0, frequency=0.0, phase=0.0,
             delta=None, state=None, bits=None, states=False):
    """Bitstream y[n] = +-1 (int8) of the loop, one row per record.

    phase, delta (edge jitter in Ts), state (w1, q1, w2, q2 at t = 0) and bits
    may each carry a leading record axis. bits replaces the comparator and
    opens the loop. With states=True the states at t = 0 .. cycles are
    returned as well, as (..., cycles + 1, 4) in the order of STATE_NAMES.
    Inputs without a record axis give results without one.
    """
    values = check(params)
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 1:
        raise ReferenceError(f"cycles = {cycles!r} must be a positive integer")
    cycles = int(cycles)
    for name, value in (("dc", dc), ("amplitude", amplitude), ("frequency", frequency)):
        if not np.ndim(value) == 0 or not math.isfinite(float(value)):
            raise ReferenceError(f"{name} = {value!r} must be one finite number")
    if not np.all(np.isfinite(phase)):
        raise ReferenceError("phase is not finite")

    records, single = record_count(cycles, phase, delta, state, bits)
    loop = Loop(values)
    start = initial_state(loop, state, records)
    forced = forced_bits(bits, records, cycles)
    tau = edge_tau(values["alpha"], delta, records, cycles)

    a1, b1, b2, c0 = values["a1"], values["b1"], values["b2"], values["c0"]

    # one whole period
    one = np.array([1.0])
    transition = loop.matrix([], one)[0]
    steady = loop.column("w1", [0.0], one)[0] * (a1 * dc - (a1 + b1) * values["o1"])
    tone = loop.column("w1", [2j * math.pi * frequency], one)[0] * (a1 * amplitude)

    # DAC pieces either side of each edge
    def dac_integral(length):
        return -b1 * loop.column("w1", [0.0], length) - b2 * loop.column("w2", [0.0], length)

    jump = -c0 * loop.column("w2", [], tau)
    after = dac_integral(tau)
    early = dac_integral(one)[0] - after - jump
    late = after + jump
    if delta is None:
        early = np.broadcast_to(early, (cycles, records, loop.size))
        late = np.broadcast_to(late, (cycles, records, loop.size))
    else:
        early = early.reshape(cycles, records, loop.size)
        late = late.reshape(cycles, records, loop.size)

    # input over each period
    angle = (2 * math.pi * np.mod(frequency * np.arange(cycles), 1.0))[:, None] \
        + np.broadcast_to(np.asarray(phase, dtype=float), (records,))[None, :]
    drive = (steady + np.sin(angle)[..., None] * tone.real
             + np.cos(angle)[..., None] * tone.imag)

    # sampling instants
    propagate = np.ascontiguousarray(transition.T)
    comparator = loop.index["q2"]
    threshold = values["oc"]
    history = np.empty((cycles + 1, records, loop.size))
    decisions = np.empty((cycles, records))
    previous = np.full((records, 1), values["v0"])
    x = start
    for n in range(cycles):
        history[n] = x
        if forced is None:
            decision = np.where(x[:, comparator] - threshold >= 0.0, 1.0, -1.0)[:, None]
        else:
            decision = forced[n][:, None]
        x = x @ propagate + drive[n] + previous * early[n] + decision * late[n]
        decisions[n] = decision[:, 0]
        previous = decision
    history[cycles] = x

    y = decisions.T.astype(np.int8)
    if not states:
        return y[0] if single else y
    full = history.transpose(1, 0, 2)[..., [loop.index[name] for name in STATE_NAMES]]
    if single:
        return y[0], full[0]
    return y, full
