# ==============================================================================
# mapping.py                    Impulse-invariant terms of the delayed DAC pulse
# ==============================================================================

import math

import numpy as np


def check_pulse(alpha, beta):
    """The pulse must straddle the next sampling instant: 0 <= alpha < 1 < beta < 2."""
    if not (0.0 <= alpha < 1.0 < beta < 2.0):
        raise ValueError(f"pulse from {alpha} to {beta} Ts does not straddle one sampling instant")


# ------------------------------------------------------------------------------
# Sampled response of 1/(s Ts)^k to the pulse
# ------------------------------------------------------------------------------

def pulse_samples(order, alpha, beta, count):
    """h[n] for n = 0 .. count-1: the response of 1/(s Ts)^order to a unit
    pulse from alpha Ts to beta Ts, sampled at t = n Ts. The pulse is a step
    at alpha less a step at beta, and the step response of 1/s^k is t^k/k!."""
    check_pulse(alpha, beta)
    n = np.arange(count, dtype=float)
    if order == 0:
        return (n >= alpha).astype(float) - (n >= beta).astype(float)
    rise = np.where(n > alpha, n - alpha, 0.0) ** order
    fall = np.where(n > beta, n - beta, 0.0) ** order
    return (rise - fall) / math.factorial(order)


# ------------------------------------------------------------------------------
# One function a term of the loop filter
# ------------------------------------------------------------------------------
# Each term is split into the part that the sampled tail fixes, (z-1)^-k, and
# the z^-1 term that the pulse leaves at the first sample, where it is still
# running.

def k0_term(alpha, beta):
    """k0 -> k0 * delay z^-1: the pulse is on at the first sample only."""
    h = pulse_samples(0, alpha, beta, 4)
    if h[0] != 0 or np.any(h[2:] != 0):
        raise ValueError("direct term is not a single z^-1")
    return {"delay": float(h[1])}


def r1_term(alpha, beta):
    """r1/(s Ts) -> r1 * (integrator/(z-1) + straddle z^-1)."""
    h = pulse_samples(1, alpha, beta, 5)
    tail = h[2]
    if not np.allclose(h[2:], tail):
        raise ValueError("integrator tail is not constant")
    return {"integrator": float(tail), "straddle": float(h[1] - tail)}


def r2_term(alpha, beta):
    """r2/(s Ts)^2 -> r2 * (gain ((1-m) z + m)/(z-1)^2 + straddle z^-1).

    ((1-m) z + m)/(z-1)^2 has the impulse response n - m for n >= 1, so the
    linear tail gain (n - m) of the sampled pulse response fixes gain and m."""
    h = pulse_samples(2, alpha, beta, 6)
    gain = h[3] - h[2]
    if not np.allclose(np.diff(h[2:]), gain):
        raise ValueError("double-integrator tail is not linear")
    m = 2.0 - h[2] / gain
    return {"gain": float(gain), "m": float(m), "straddle": float(h[1] - gain * (1.0 - m))}


# ------------------------------------------------------------------------------
# Loop filter and noise transfer function
# ------------------------------------------------------------------------------

def loop_filter(r1, r2, k0, alpha, beta):
    """L(z) = N(z)/D(z) with D(z) = z (z-1)^2, as polynomial coefficients in
    falling powers of z."""
    t0, t1, t2 = k0_term(alpha, beta), r1_term(alpha, beta), r2_term(alpha, beta)
    direct = k0 * t0["delay"] + r1 * t1["straddle"] + r2 * t2["straddle"]
    double = np.polymul([r2 * t2["gain"] * (1 - t2["m"]), r2 * t2["gain"] * t2["m"]], [1.0, 0.0])
    single = np.polymul([r1 * t1["integrator"]], [1.0, -1.0, 0.0])
    straddle = np.polymul([direct], [1.0, -2.0, 1.0])
    numerator = np.polyadd(np.polyadd(double, single), straddle)
    denominator = np.polymul([1.0, 0.0], [1.0, -2.0, 1.0])
    return numerator, denominator


def ntf(r1, r2, k0, alpha, beta):
    """NTF(z) = 1/(1 + L(z)) = D/(D + N)."""
    numerator, denominator = loop_filter(r1, r2, k0, alpha, beta)
    return denominator, np.polyadd(denominator, numerator)


def ntf_peak(r1, r2, k0, alpha, beta, points=4096):
    zeros, poles = ntf(r1, r2, k0, alpha, beta)
    z = np.exp(1j * np.pi * np.linspace(0, 1, points))
    return float(np.max(np.abs(np.polyval(zeros, z) / np.polyval(poles, z))))
