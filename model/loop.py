# ==============================================================================
# loop.py                       Discrete-time model of the modulator loop
# ==============================================================================
# Units: time in clock periods Ts, every voltage in full-scale units (0.5 V
# differential), so the input u and the DAC level v both span -1 .. +1.

import math

import numpy as np
from scipy.linalg import expm

PARAMETERS = ("a1", "b1", "c2", "b2", "c0", "alpha_rise", "alpha_fall",
              "gain1", "gain2", "omega1", "omega2", "offset1", "offset_comparator")

IDEAL = {
    "a1": 0.2, "b1": 0.2, "c2": 1 / 3, "b2": 1 / 6, "c0": 0.65 / 6,
    "alpha_rise": 0.5, "alpha_fall": 0.5,
    "gain1": math.inf, "gain2": math.inf, "omega1": math.inf, "omega2": math.inf,
    "offset1": 0.0, "offset_comparator": 0.0,
}


def check(params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise ValueError(f"loop parameters missing: {', '.join(missing)}")
    for name in ("alpha_rise", "alpha_fall"):
        if not 0.0 <= params[name] < 1.0:
            raise ValueError(f"{name} = {params[name]} lies outside one period")
    for name in ("a1", "b1", "c2", "b2", "gain1", "gain2", "omega1", "omega2"):
        if not params[name] > 0:
            raise ValueError(f"{name} must be positive")


# ------------------------------------------------------------------------------
# Continuous-time loop filter, one function a term
# ------------------------------------------------------------------------------
# Integrator j integrates its inputs into w_j and leaks through the finite DC
# gain of its amplifier. Its output q_j follows w_j through the closed-loop
# bandwidth of the amplifier (omega = 2 pi UGBW Ts); with an infinite
# bandwidth q_j is w_j and has no state of its own.

def states(params):
    names = ["w1"]
    if math.isfinite(params["omega1"]):
        names.append("q1")
    names.append("w2")
    if math.isfinite(params["omega2"]):
        names.append("q2")
    return names


def output(names, stage):
    return names.index(f"q{stage}") if f"q{stage}" in names else names.index(f"w{stage}")


def leak(rates, gain):
    """Finite amplifier gain: the summing node carries w/gain, which the input
    conductances (rates) turn back into a current."""
    return sum(rates) / gain if math.isfinite(gain) else 0.0


def integrator1(params, names, a, bu, bv, bc):
    i = names.index("w1")
    a[i, i] = -leak((params["a1"], params["b1"]), params["gain1"])
    bu[i] = params["a1"]
    bv[i] = -params["b1"]
    # Offset at the summing node drives both resistors
    bc[i] = -(params["a1"] + params["b1"]) * params["offset1"]


def integrator2(params, names, a):
    i = names.index("w2")
    a[i, i] = -leak((params["c2"], params["b2"]), params["gain2"])
    a[i, output(names, 1)] += params["c2"]


def dac2(params, names, bv, jump):
    """Rd2 integrates the DAC level, C0 moves charge on each DAC edge."""
    i = names.index("w2")
    bv[i] = -params["b2"]
    jump[i] = -params["c0"]


def bandwidth(params, names, a):
    for stage in (1, 2):
        if f"q{stage}" in names:
            q, w = names.index(f"q{stage}"), names.index(f"w{stage}")
            omega = params[f"omega{stage}"]
            a[q, q] -= omega
            a[q, w] += omega


def system(params):
    check(params)
    names = states(params)
    size = len(names)
    a = np.zeros((size, size))
    bu, bv, bc, jump = (np.zeros(size) for _ in range(4))
    integrator1(params, names, a, bu, bv, bc)
    integrator2(params, names, a)
    dac2(params, names, bv, jump)
    bandwidth(params, names, a)
    return {"names": names, "a": a, "bu": bu, "bv": bv, "bc": bc, "jump": jump,
            "out": output(names, 2)}


# ------------------------------------------------------------------------------
# Exact discretisation over one period
# ------------------------------------------------------------------------------

def hold(a, length):
    """Phi = e^(A h) and Gamma = integral of e^(A s) over 0 .. h."""
    size = a.shape[0]
    block = np.zeros((2 * size, 2 * size))
    block[:size, :size] = a
    block[:size, size:] = np.eye(size)
    full = expm(block * length)
    return full[:size, :size], full[:size, size:]


def sine_period(a, bu, frequency):
    """integral over 0 .. 1 of e^(A (1-s)) bu e^(j 2 pi f s) ds (Van Loan)."""
    size = a.shape[0]
    block = np.zeros((size + 1, size + 1), dtype=complex)
    block[:size, :size] = a
    block[:size, size] = bu
    block[size, size] = 2j * math.pi * frequency
    return expm(block)[:size, size]


def period_map(params, sys):
    """x[n+1] = phi x[n] + step[(y[n-1], y[n])] + input terms + jitter.

    The DAC holds y[n-1] until its edge at alpha (rise or fall by the sense
    of the change), then y[n]; C0 moves w2 at the edge."""
    a, bv, bc, jump = sys["a"], sys["bv"], sys["bc"], sys["jump"]
    phi, gamma = hold(a, 1.0)
    step, jitter = {}, {}
    for previous in (-1, 1):
        for current in (-1, 1):
            if current == previous:
                step[(previous, current)] = gamma @ (bv * current + bc)
                continue
            alpha = params["alpha_rise"] if current > previous else params["alpha_fall"]
            phi_a, gamma_a = hold(a, alpha)
            phi_b, gamma_b = hold(a, 1.0 - alpha)
            before = gamma_a @ (bv * previous + bc)
            step[(previous, current)] = (phi_b @ (before + jump * (current - previous))
                                         + gamma_b @ (bv * current + bc))
            # An edge late by delta leaves y[n-1] on for delta longer
            jitter[(previous, current)] = phi_b @ (bv * (previous - current))
    return phi, gamma, step, jitter


# ------------------------------------------------------------------------------
# Input and noise
# ------------------------------------------------------------------------------

def input_terms(params, sys, gamma, cycles, dc, amplitude, frequency, phase, noise):
    """Contribution of u over each period: a sine exactly, DC and the sampled
    noise held over the period."""
    bu = sys["bu"]
    terms = np.outer(np.full(cycles, dc), gamma @ bu)
    if amplitude:
        rotation = amplitude * np.exp(1j * (2 * math.pi * frequency * np.arange(cycles) + phase))
        terms += np.imag(np.outer(rotation, sine_period(sys["a"], bu, frequency)))
    if noise is not None:
        terms += np.outer(noise, gamma @ bu)
    return terms


def shaped_noise(frequency, psd, cycles, seed):
    """Seeded noise with a measured one-sided spectrum: frequency in units of
    the clock rate, psd in full-scale units squared per unit of that
    frequency. Outside the measured span the end values hold. White noise of
    unit variance has a one-sided density of 2, so each bin of its transform
    is scaled by sqrt(psd/2)."""
    frequency, psd = np.asarray(frequency, dtype=float), np.asarray(psd, dtype=float)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(psd < 0):
        raise ValueError("noise spectrum must have rising frequencies and no negative density")
    white = np.random.default_rng(seed).normal(0.0, 1.0, cycles)
    bins = np.fft.rfftfreq(cycles)
    shape = np.exp(np.interp(np.log(np.maximum(bins, frequency[0])), np.log(frequency), np.log(np.maximum(psd, 1e-300))))
    return np.fft.irfft(np.fft.rfft(white) * np.sqrt(shape / 2), n=cycles)


def edge_jitter(sigma, cycles, seed):
    """Gaussian timing error of each shared DAC edge, in Ts."""
    if sigma == 0:
        return None
    return np.random.default_rng(seed).normal(0.0, sigma, cycles)


# ------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------

def simulate(params, cycles, dc=0.0, amplitude=0.0, frequency=0.0, phase=0.0,
             noise=None, jitter=None, clip=None, state=None, dac_start=-1, record=False):
    """Bitstream y[0 .. cycles-1] (+1/-1). y[n] is decided at t = n from
    integrator2's output less the comparator offset. Before the first DAC edge
    the DAC holds dac_start. clip bounds every state (the amplifier swing)."""
    sys = system(params)
    phi, gamma, step, edge = period_map(params, sys)
    drive = input_terms(params, sys, gamma, cycles, dc, amplitude, frequency, phase, noise)
    if jitter is not None and len(jitter) != cycles:
        raise ValueError("one jitter value is needed for each cycle")
    x = np.zeros(len(sys["names"])) if state is None else np.array(state, dtype=float)
    out, threshold = sys["out"], params["offset_comparator"]
    bits = np.empty(cycles, dtype=np.int8)
    trace = np.empty((cycles, x.size)) if record else None
    previous = dac_start
    for n in range(cycles):
        current = 1 if x[out] - threshold >= 0 else -1
        bits[n] = current
        if record:
            trace[n] = x
        x = phi @ x + step[(previous, current)] + drive[n]
        if jitter is not None and current != previous:
            x = x + edge[(previous, current)] * jitter[n]
        if clip is not None:
            np.clip(x, -clip, clip, out=x)
        previous = current
    if record:
        return bits, trace, sys["names"]
    return bits


# ------------------------------------------------------------------------------
# Loop values from the circuit
# ------------------------------------------------------------------------------

def coefficients(rin, rd1, c1, r12, rd2, c2, c0, ron, period):
    """Loop rates from the resistors and capacitors at one corner. Ron of the
    DAC switch is in series with each DAC resistor."""
    return {
        "a1": period / (rin * c1),
        "b1": period / ((rd1 + ron) * c1),
        "c2": period / (r12 * c2),
        "b2": period / ((rd2 + ron) * c2),
        "c0": c0 / c2,
    }


def scale_rc(params, rho):
    """Every RC product times rho: the rates fall as 1/rho, C0/C2 holds."""
    scaled = dict(params)
    for name in ("a1", "b1", "c2", "b2"):
        scaled[name] = params[name] / rho
    return scaled
