# ==============================================================================
# test_model.py                 Discrete-time model against hand-worked values
# ==============================================================================

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import loop  # noqa: E402
import mapping  # noqa: E402
import spectrum  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------
# Impulse-invariant terms
# ------------------------------------------------------------------------------
# Hand-worked: the pulse from 0.5 to 1.5 Ts gives r1/(z-1) - 0.5 r1 z^-1,
# r2/(z-1)^2 + 0.125 r2 z^-1 and k0 z^-1. The pulse from 0.3 to 1.2 Ts is
# 0.7 Ts on before the first sample and 0.9 Ts long: the single integrator
# reads 0.7 then 0.9, so 0.9/(z-1) - 0.2 z^-1; the double integrator reads
# 0.7^2/2 = 0.245 then 0.9 (n - 0.75), so 0.9 (0.25 z + 0.75)/(z-1)^2 plus
# 0.245 - 0.9 * 0.25 = 0.02 z^-1.

def test_half_cycle_pulse():
    assert mapping.k0_term(0.5, 1.5) == {"delay": 1.0}
    assert mapping.r1_term(0.5, 1.5) == pytest.approx({"integrator": 1.0, "straddle": -0.5})
    assert mapping.r2_term(0.5, 1.5) == pytest.approx({"gain": 1.0, "m": 1.0, "straddle": 0.125})


def test_short_early_pulse():
    assert mapping.k0_term(0.3, 1.2) == {"delay": 1.0}
    assert mapping.r1_term(0.3, 1.2) == pytest.approx({"integrator": 0.9, "straddle": -0.2})
    assert mapping.r2_term(0.3, 1.2) == pytest.approx({"gain": 0.9, "m": 0.75, "straddle": 0.02})


def test_swapped_pulse_edges_are_refused():
    # alpha and beta swapped describe no pulse that straddles a sample
    for alpha, beta in ((1.5, 0.5), (1.2, 0.3)):
        with pytest.raises(ValueError):
            mapping.r1_term(alpha, beta)
        with pytest.raises(ValueError):
            mapping.r2_term(alpha, beta)


def test_swapped_edges_change_the_terms():
    # A pulse from 0.2 to 1.3 against one from 0.3 to 1.2 of another length:
    # each edge moves a different term, so a swap inside cannot pass both
    early, late = mapping.r2_term(0.2, 1.3), mapping.r2_term(0.3, 1.2)
    assert early["straddle"] == pytest.approx(0.32 - 1.1 * 0.25)
    assert late["straddle"] == pytest.approx(0.02)
    assert mapping.r1_term(0.2, 1.3)["straddle"] == pytest.approx(-0.3)


def test_architecture_noise_transfer_function():
    zeros, poles = mapping.ntf(1.0, 0.4, 0.65, 0.5, 1.5)
    assert poles == pytest.approx([1.0, -0.8, 0.0, 0.2], abs=1e-12)
    assert zeros == pytest.approx([1.0, -2.0, 1.0, 0.0])
    radii = sorted(np.abs(np.roots(poles)))
    assert radii == pytest.approx([0.41, 0.70, 0.70], abs=0.005)
    assert mapping.ntf_peak(1.0, 0.4, 0.65, 0.5, 1.5) == pytest.approx(2.5, abs=0.01)


# ------------------------------------------------------------------------------
# Exact period map against the mapping
# ------------------------------------------------------------------------------

def pulse_response(params, count):
    """x2 at the samples after one DAC pulse of height 2 (a +1 among -1)."""
    sys_ = loop.system(params)
    phi, _, step, _ = loop.period_map(params, sys_)
    runs = []
    for first in (1, -1):
        levels = [-1, first] + [-1] * count
        x = np.zeros(len(sys_["names"]))
        samples = []
        for n in range(1, count + 1):
            x = phi @ x + step[(levels[n - 1], levels[n])]
            samples.append(x[sys_["out"]])
        runs.append(np.array(samples))
    return (runs[0] - runs[1]) / 2


@pytest.mark.parametrize("alpha", [0.5, 0.58])
def test_period_map_matches_impulse_invariant_filter(alpha):
    params = dict(loop.IDEAL, alpha_rise=alpha, alpha_fall=alpha)
    r1, r2, k0 = 6 * params["b2"], 6 * params["c2"] * params["b1"], 6 * params["c0"]
    numerator, denominator = mapping.loop_filter(r1, r2, k0, alpha, alpha + 1)
    # both in falling powers of z, so the numerator is padded to the same degree
    numerator = np.concatenate((np.zeros(len(denominator) - len(numerator)), numerator))
    impulse = np.zeros(8)
    impulse[0] = 1.0
    from scipy.signal import lfilter
    expected = -lfilter(numerator, denominator, impulse)[1:] / 6
    assert pulse_response(params, 7) == pytest.approx(expected, abs=1e-12)


def test_edge_jitter_vector_by_hand():
    # A late falling edge keeps +1 on for delta longer: w1 falls by 2 b1 delta,
    # and w2 by 2 b2 delta plus c2 times that step of w1 over the rest of the
    # period
    params = loop.IDEAL
    phi, _, _, edge = loop.period_map(params, loop.system(params))
    b1, b2, c2, alpha = params["b1"], params["b2"], params["c2"], params["alpha_fall"]
    assert edge[(1, -1)] == pytest.approx([-2 * b1, -2 * b2 - 2 * b1 * c2 * (1 - alpha)])
    assert edge[(-1, 1)] == pytest.approx([2 * b1, 2 * b2 + 2 * b1 * c2 * (1 - alpha)])


def test_lag_and_leak_states():
    params = dict(loop.IDEAL, gain1=1000.0, gain2=500.0, omega1=20.0, omega2=15.0)
    sys_ = loop.system(params)
    assert sys_["names"] == ["w1", "q1", "w2", "q2"]
    a = sys_["a"]
    assert a[0, 0] == pytest.approx(-0.4 / 1000)
    assert a[2, 2] == pytest.approx(-(1 / 3 + 1 / 6) / 500)
    assert a[1, 0] == 20.0 and a[1, 1] == -20.0
    assert a[2, 1] == pytest.approx(1 / 3) and a[2, 0] == 0.0


# ------------------------------------------------------------------------------
# DC average against hand-computed shifts
# ------------------------------------------------------------------------------
# Charge balance at integrator1: a1 u - b1 <y> - (a1 + b1) o1 = 0. Ron in
# series with Rd1 alone scales b1 by Rd1/(Rd1 + Ron): at u = 0.5 the average
# moves by 0.5 Ron/Rd1 = 0.005 for 400 ohm on 40 kohm. An offset of 1 mV
# (0.002 of full scale) moves it by 4 Vos per volt = 0.004.

CYCLES = 65536


def average(params, dc=0.5):
    return float(np.mean(loop.simulate(params, CYCLES, dc=dc)))


def test_ideal_average():
    assert average(loop.IDEAL) == pytest.approx(0.5, abs=4 / CYCLES)


def test_switch_resistance_moves_average():
    period = 1 / 12.8e6
    rin = rd = 40e3
    c1, c2 = period / (0.2 * rin), period / ((1 / 6) * rd)
    plain = dict(loop.IDEAL, **loop.coefficients(rin, rd, c1, 20e3, rd, c2, 0.65 / 6 * c2, 0.0, period))
    series = dict(loop.IDEAL, **loop.coefficients(rin, rd, c1, 20e3, rd, c2, 0.65 / 6 * c2, 400.0, period))
    assert average(series) - average(plain) == pytest.approx(0.005, abs=4 / CYCLES)


def test_offset_moves_average():
    shifted = dict(loop.IDEAL, offset1=0.001 / 0.5)
    assert average(loop.IDEAL) - average(shifted) == pytest.approx(0.004, abs=4 / CYCLES)


def test_comparator_offset_leaves_average():
    shifted = dict(loop.IDEAL, offset_comparator=0.02)
    assert average(shifted) == pytest.approx(0.5, abs=4 / CYCLES)


def test_missing_parameter_fails():
    params = dict(loop.IDEAL)
    del params["c0"]
    with pytest.raises(ValueError):
        loop.simulate(params, 10)


# ------------------------------------------------------------------------------
# SNDR measurement
# ------------------------------------------------------------------------------

def sine_with_noise(amplitude, sigma, tone, length, seed):
    n = np.arange(length)
    rng = np.random.default_rng(seed)
    return amplitude * np.sin(2 * np.pi * tone * n / length + 0.7) + rng.normal(0.0, sigma, length)


def test_sndr_of_known_sine():
    # White noise of variance sigma^2 puts sigma^2 2/N in each one-sided bin,
    # so the counted bins hold sigma^2 2 k/N against A^2/2 of tone
    length, tone, band = 16384, 41, 64
    amplitude, sigma = 0.5, 0.01
    counted = (band - spectrum.LOBE_BINS + 1) - (2 * spectrum.LOBE_BINS + 1)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (sigma ** 2 * 2 * counted / length))
    rows = [sine_with_noise(amplitude, sigma, tone, length, seed) for seed in range(32)]
    assert spectrum.sndr(rows, tone, band) == pytest.approx(expected, abs=0.5)


def test_sndr_of_wrong_bin_is_low():
    length, tone, band = 16384, 41, 64
    rows = [sine_with_noise(0.5, 0.01, tone, length, seed) for seed in range(4)]
    assert spectrum.sndr(rows, tone + 10, band) < 0


def test_sndr_tone_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(np.ones(1024), 40, 32)


def test_tone_bin_is_odd_and_near():
    assert spectrum.tone_bin(10e3, 12.8e6, 65536) == 51
    assert spectrum.tone_bin(25e3, 12.8e6, 65536) == 129


# ------------------------------------------------------------------------------
# Bitstream files
# ------------------------------------------------------------------------------

def test_reads_signed_and_binary_bits(tmp_path):
    signed = tmp_path / "signed.txt"
    signed.write_text("1\n-1\n-1\n1\n")
    binary = tmp_path / "binary.txt"
    binary.write_text("1\n0\n0\n1\n")
    assert list(spectrum.read_bitstream(signed, 4)) == [1, -1, -1, 1]
    assert list(spectrum.read_bitstream(binary, 4)) == [1, -1, -1, 1]


@pytest.mark.parametrize("name", ["bits_two.txt", "bits_word.txt", "bits_short.txt", "bits_mixed.txt"])
def test_rejects_garbled_bitstream(name):
    with pytest.raises(spectrum.BitstreamError):
        spectrum.read_bitstream(os.path.join(CASES, name), 8)


# ------------------------------------------------------------------------------
# Shaped input noise
# ------------------------------------------------------------------------------

def band_power(samples, low, high):
    """Power between two frequencies (over the clock rate) from the
    periodogram: the sum of |X|^2 over those bins, times 2/N^2."""
    spectrum_ = np.abs(np.fft.rfft(samples)) ** 2
    bins = np.fft.rfftfreq(samples.size)
    inside = (bins >= low) & (bins < high)
    return 2 * np.sum(spectrum_[inside]) / samples.size ** 2


def test_flat_noise_has_its_variance():
    # A one-sided density d over 0 .. 0.5 holds a variance of d/2
    noise = loop.shaped_noise([1e-4, 0.5], [2e-6, 2e-6], 1 << 16, 3)
    assert np.var(noise) == pytest.approx(1e-6, rel=0.03)


def test_flicker_noise_follows_its_density():
    # Density k/f: the power from f1 to f2 is k ln(f2/f1), here equal over
    # two decades at the same k
    frequency = np.geomspace(1e-5, 0.5, 50)
    noise = loop.shaped_noise(frequency, 1e-9 / frequency, 1 << 18, 5)
    low, high = band_power(noise, 1e-4, 1e-2), band_power(noise, 1e-3, 1e-1)
    expected = 1e-9 * math.log(100)
    assert low == pytest.approx(expected, rel=0.1)
    assert high == pytest.approx(expected, rel=0.1)


def test_noise_spectrum_must_rise():
    with pytest.raises(ValueError):
        loop.shaped_noise([0.1, 0.01], [1.0, 1.0], 100, 1)
