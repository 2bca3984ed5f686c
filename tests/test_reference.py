# ==============================================================================
# test_reference.py             Known-answer tests of the event-driven loop
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))

from model import reference  # noqa: E402
from model.reference import ReferenceError  # noqa: E402

TOLERANCE = 1e-12

# Distinct coefficients, so that a swapped pair shows
DISTINCT = dict(reference.IDEAL, a1=0.25, b1=0.2, c2=0.3, b2=0.15, c0=0.12, alpha=0.6)

W1, Q1, W2, Q2 = range(4)


def held(params, cycles, **inputs):
    """Run with the DAC held at +1 from before t = 0."""
    params = dict(params, v0=1.0)
    return reference.simulate(params, cycles, bits=np.ones(cycles), states=True, **inputs)


# ------------------------------------------------------------------------------
# Ideal integrators
# ------------------------------------------------------------------------------

def test_held_dac_and_constant_input():
    p = dict(DISTINCT, o1=0.01)
    dc, w1_start, w2_start = 0.3, 0.1, -0.2
    _, x = held(p, 6, dc=dc, state=[w1_start, w1_start, w2_start, w2_start])

    t = np.arange(7.0)
    slope = p["a1"] * dc - p["b1"] - (p["a1"] + p["b1"]) * p["o1"]
    w1 = w1_start + slope * t
    w2 = w2_start + p["c2"] * (w1_start * t + slope * t ** 2 / 2) - p["b2"] * t
    assert np.allclose(x[:, W1], w1, rtol=0, atol=TOLERANCE)
    assert np.allclose(x[:, W2], w2, rtol=0, atol=TOLERANCE)
    assert np.array_equal(x[:, Q1], x[:, W1])
    assert np.array_equal(x[:, Q2], x[:, W2])


def test_sine_input_integral():
    p = DISTINCT
    amplitude, frequency, phase = 0.8, 0.13, 0.7
    _, x = held(p, 8, amplitude=amplitude, frequency=frequency, phase=phase)

    t = np.arange(9.0)
    rate = 2 * math.pi * frequency
    first = (math.cos(phase) - np.cos(rate * t + phase)) / rate
    second = t * math.cos(phase) / rate - (np.sin(rate * t + phase) - math.sin(phase)) / rate ** 2
    w1 = p["a1"] * amplitude * first - p["b1"] * t
    w2 = p["c2"] * (p["a1"] * amplitude * second - p["b1"] * t ** 2 / 2) - p["b2"] * t
    assert np.allclose(x[:, W1], w1, rtol=0, atol=TOLERANCE)
    assert np.allclose(x[:, W2], w2, rtol=0, atol=TOLERANCE)


def test_edge_position_and_delay():
    p = dict(DISTINCT, v0=-1.0)
    alpha, old, new = p["alpha"], -1.0, 1.0

    def one_cycle(delay):
        _, x = reference.simulate(p, 1, bits=[new], delta=[delay], states=True)
        return x[1]

    # v0 until the edge at alpha, then the new bit
    base = one_cycle(0.0)
    assert base[W1] == pytest.approx(-p["b1"] * (old * alpha + new * (1 - alpha)), abs=TOLERANCE)
    shape = (old - new) * (alpha - alpha ** 2 / 2) + new / 2
    w2 = (-p["c2"] * p["b1"] * shape - p["b2"] * (old * alpha + new * (1 - alpha))
          - p["c0"] * (new - old))
    assert base[W2] == pytest.approx(w2, abs=TOLERANCE)

    for delay in (0.01, -0.03):
        moved = one_cycle(delay)
        assert moved[W1] - base[W1] == pytest.approx(
            -p["b1"] * (old - new) * delay, abs=TOLERANCE)
        assert moved[W2] - base[W2] == pytest.approx(
            -(old - new) * delay * (p["b2"] + p["c2"] * p["b1"] * (1 - alpha - delay / 2)),
            abs=TOLERANCE)


def test_direct_path_jump():
    without = dict(DISTINCT, c0=0.0)
    for previous, bit in ((-1.0, 1.0), (1.0, -1.0), (-1.0, -1.0)):
        _, x = reference.simulate(dict(DISTINCT, v0=previous), 1, bits=[bit], states=True)
        _, y = reference.simulate(dict(without, v0=previous), 1, bits=[bit], states=True)
        assert x[1, W2] - y[1, W2] == pytest.approx(-DISTINCT["c0"] * (bit - previous),
                                                    abs=TOLERANCE)
        assert x[1, W1] == y[1, W1]


def test_comparator_threshold():
    p = dict(reference.IDEAL)
    state = [0.0, 0.0, 0.01, 0.01]
    assert reference.simulate(dict(p, oc=0.02), 1, state=state)[0] == -1
    assert reference.simulate(dict(p, oc=0.01), 1, state=state)[0] == 1
    assert reference.simulate(dict(p, oc=-0.02), 1, state=[0, 0, -0.01, -0.01])[0] == 1


# ------------------------------------------------------------------------------
# Finite gain and bandwidth
# ------------------------------------------------------------------------------

def test_finite_gain_leak():
    p = dict(DISTINCT, A1=10.0, A2=5.0, o1=0.02)
    dc, w1_start, w2_start = 0.4, 0.05, -0.1
    _, x = held(p, 5, dc=dc, state=[w1_start, w1_start, w2_start, w2_start])

    t = np.arange(6.0)
    leak1 = (p["a1"] + p["b1"]) / p["A1"]
    leak2 = (p["c2"] + p["b2"]) / p["A2"]
    drive = p["a1"] * dc - p["b1"] - (p["a1"] + p["b1"]) * p["o1"]
    final = drive / leak1
    w1 = final + (w1_start - final) * np.exp(-leak1 * t)
    w2 = (w2_start * np.exp(-leak2 * t)
          + (p["c2"] * final - p["b2"]) * (1 - np.exp(-leak2 * t)) / leak2
          + p["c2"] * (w1_start - final) * (np.exp(-leak1 * t) - np.exp(-leak2 * t))
          / (leak2 - leak1))
    assert np.allclose(x[:, W1], w1, rtol=0, atol=TOLERANCE)
    assert np.allclose(x[:, W2], w2, rtol=0, atol=TOLERANCE)


def test_first_integrator_lag():
    p = dict(DISTINCT, omega1=3.0)
    dc, w1_start, q1_start, w2_start = 0.4, 0.05, -0.02, 0.1
    _, x = held(p, 4, dc=dc, state=[w1_start, q1_start, w2_start, w2_start])

    t = np.arange(5.0)
    omega = p["omega1"]
    slope = p["a1"] * dc - p["b1"]
    settle = q1_start - w1_start + slope / omega
    q1 = w1_start + slope * t - slope / omega + settle * np.exp(-omega * t)
    area = (w1_start * t + slope * t ** 2 / 2 - slope * t / omega
            + settle * (1 - np.exp(-omega * t)) / omega)
    w2 = w2_start + p["c2"] * area - p["b2"] * t
    assert np.allclose(x[:, W1], w1_start + slope * t, rtol=0, atol=TOLERANCE)
    assert np.allclose(x[:, Q1], q1, rtol=0, atol=TOLERANCE)
    assert np.allclose(x[:, W2], w2, rtol=0, atol=TOLERANCE)


def test_second_integrator_lag():
    p = dict(DISTINCT, omega2=2.5)
    dc, w1_start, w2_start, q2_start = 0.4, 0.05, 0.1, -0.03
    _, x = held(p, 4, dc=dc, state=[w1_start, w1_start, w2_start, q2_start])

    t = np.arange(5.0)
    omega = p["omega2"]
    slope = p["a1"] * dc - p["b1"]
    constant, linear, square = w2_start, p["c2"] * w1_start - p["b2"], p["c2"] * slope / 2
    forced = (constant + linear * t + square * t ** 2
              - (linear + 2 * square * t) / omega + 2 * square / omega ** 2)
    start = constant - linear / omega + 2 * square / omega ** 2
    q2 = forced + (q2_start - start) * np.exp(-omega * t)
    assert np.allclose(x[:, W2], constant + linear * t + square * t ** 2, rtol=0, atol=TOLERANCE)
    assert np.allclose(x[:, Q2], q2, rtol=0, atol=TOLERANCE)


def test_lagging_comparator_input_after_jump():
    p = dict(DISTINCT, omega2=4.0, b1=0.0, b2=0.0, v0=-1.0)
    _, x = reference.simulate(p, 1, bits=[1.0], states=True)
    tau = 1 - p["alpha"]
    assert x[1, W2] == pytest.approx(-2 * p["c0"], abs=TOLERANCE)
    assert x[1, Q2] == pytest.approx(-2 * p["c0"] * (1 - math.exp(-p["omega2"] * tau)),
                                     abs=TOLERANCE)


# ------------------------------------------------------------------------------
# Closed loop
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("params", [reference.IDEAL, reference.NOMINAL])
def test_dc_average_after_reset(params):
    y = reference.simulate(params, 256, dc=0.5)
    assert y.dtype == np.int8
    assert set(np.unique(y)) <= {-1, 1}
    assert abs(y.mean() - 0.5) <= 2 / 256


def test_records_run_together_match_alone():
    rng = np.random.default_rng(11)
    delta = rng.normal(0, 0.01, (3, 200))
    phase = np.array([0.0, 1.0, 2.0])
    inputs = dict(amplitude=0.5, frequency=3 / 200)
    y, x = reference.simulate(reference.NOMINAL, 200, phase=phase, delta=delta,
                              states=True, **inputs)
    assert y.shape == (3, 200) and x.shape == (3, 201, 4)
    for record in range(3):
        alone, states = reference.simulate(reference.NOMINAL, 200, phase=phase[record],
                                           delta=delta[record], states=True, **inputs)
        assert np.array_equal(alone, y[record])
        assert np.allclose(states, x[record], rtol=0, atol=TOLERANCE)


# ------------------------------------------------------------------------------
# Rejected inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [dict(alpha=1.0), dict(alpha=-0.1), dict(A1=0.0),
                                    dict(omega2=-1.0), dict(v0=0.0), dict(b1=math.nan),
                                    dict(gain=1.0)])
def test_bad_parameter(change):
    with pytest.raises(ReferenceError):
        reference.simulate(dict(reference.IDEAL, **change), 8)


def test_missing_parameter():
    params = dict(reference.IDEAL)
    del params["c0"]
    with pytest.raises(ReferenceError, match="c0"):
        reference.simulate(params, 8)


def test_bad_inputs():
    with pytest.raises(ReferenceError, match="delta"):
        reference.simulate(reference.IDEAL, 8, delta=np.zeros(7))
    with pytest.raises(ReferenceError, match="cycle 3"):
        reference.simulate(reference.IDEAL, 8, delta=[0, 0, 0, 0.5, 0, 0, 0, 0])
    with pytest.raises(ReferenceError, match="records"):
        reference.simulate(reference.IDEAL, 8, phase=[0.0, 1.0], delta=np.zeros((3, 8)))
    with pytest.raises(ReferenceError, match="bits"):
        reference.simulate(reference.IDEAL, 2, bits=[1, 0])
    with pytest.raises(ReferenceError, match="q2"):
        reference.simulate(reference.IDEAL, 2, state=[0, 0, 0.1, 0.0])
    with pytest.raises(ReferenceError, match="cycles"):
        reference.simulate(reference.IDEAL, 0)
