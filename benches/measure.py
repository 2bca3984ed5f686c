#!/usr/bin/env python3
# ==============================================================================
# measure.py                    Figures from the modulator's transient runs
# ==============================================================================
"""Post-processing of the ngspice benches.

Each bench writes its waveforms with wrdata (one time column, vector names
in the header) and its timing into params.txt. The functions below turn
them into the figures that the benches print. Any input that cannot be read
or measured raises MeasureError, and the command exits non-zero.
"""

import argparse
import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    """A waveform or parameter that cannot give a figure."""


# ------------------------------------------------------------------------------
# Input files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable number")
    if len(header) < 2 or len(rows) < 10:
        raise MeasureError(f"{path}: too few columns or rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: data[:, index] for index, name in enumerate(header)}


def read_params(path):
    """Read 'name value' lines that a deck echoed into a file."""
    if not os.path.isfile(path):
        raise MeasureError(f"missing parameter file {path}")
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise MeasureError(f"{path}:{number}: expected 'name value'")
            try:
                params[fields[0]] = float(fields[1])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable value")
    return params


def column(waves, name):
    for key in (name, name.lower(), f"v({name})", f"v({name.lower()})"):
        if key in waves:
            return waves[key]
    raise MeasureError(f"no vector {name} in the waveform file")


# ------------------------------------------------------------------------------
# Clock edges and sampling
# ------------------------------------------------------------------------------

def rising_edges(time, clock, threshold=None):
    """Times at which clock crosses threshold upwards, interpolated."""
    if threshold is None:
        threshold = 0.5 * (np.min(clock) + np.max(clock))
    if np.max(clock) - np.min(clock) <= 0:
        raise MeasureError("clock does not toggle")
    above = clock >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    if len(index) < 2:
        raise MeasureError("fewer than two rising clock edges")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = clock[index], clock[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def sample(time, wave, at):
    at = np.asarray(at)
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise MeasureError("sample time outside the simulated span")
    return np.interp(at, time, wave)


def window_mean(time, wave, start, stop):
    """Time average of wave over [start, stop] by the trapezoid rule."""
    if stop <= start or start < time[0] or stop > time[-1]:
        raise MeasureError("averaging window outside the simulated span")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([np.interp(start, time, wave)], wave[inside], [np.interp(stop, time, wave)]))
    return float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t)) / (stop - start))


# ------------------------------------------------------------------------------
# Bitstream average
# ------------------------------------------------------------------------------

def bit_average(bits):
    """Mean of the bitstream as +1/-1 values; bits are 0/1."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bitstream must be non-empty and hold 0 and 1 only")
    return float(np.mean(2 * bits - 1))


def average_error(bits, target):
    return abs(bit_average(bits) - target)


def loop_window(edges, valid_samples, preroll, length):
    """Index of the first window edge: the first valid sample plus pre-roll."""
    valid = np.nonzero(valid_samples)[0]
    if valid.size == 0:
        raise MeasureError("bs_valid never rises")
    first = int(valid[0]) + preroll
    if not np.all(valid_samples[valid[0]:]):
        raise MeasureError("bs_valid falls after it has risen")
    if first + length > len(edges):
        raise MeasureError(f"only {len(edges) - first} cycles after bs_valid, {length} needed")
    return first


# ------------------------------------------------------------------------------
# Loop gain by pulse injection
# ------------------------------------------------------------------------------

def signed_sum(time, wave, starts, signs, length, step):
    """Mean of sign times wave over equal windows that open at each start.

    With signs + - - + at starts a whole number of clock periods apart, the
    clocked ripple, an offset and a linear drift cancel, and the response to
    the pulses is left. Returns the time within the window and that response.
    """
    if len(starts) != len(signs) or not starts:
        raise MeasureError("one sign is needed for each pulse")
    if sum(signs) != 0:
        raise MeasureError("the pulse signs must sum to zero")
    grid = np.arange(0.0, length, step)
    total = np.zeros_like(grid)
    for start, sign in zip(starts, signs):
        if start < time[0] or start + length > time[-1]:
            raise MeasureError("pulse window outside the run")
        total += sign * np.interp(start + grid, time, wave)
    return grid, total / len(starts)


def spectrum(grid, wave, frequencies):
    """Fourier transform of a response that has died out within the grid."""
    phase = np.exp(-2j * np.pi * np.outer(frequencies, grid))
    values = phase * wave
    return np.sum(0.5 * (values[:, 1:] + values[:, :-1]) * np.diff(grid), axis=1)


def pulse_loop_gain(grid, forward, ret, frequencies):
    """-R/F for an injection at a break in the loop: F is the forward side's
    response (the voltage at, or the current into, the amplifier input) and R
    the return side's (the voltage at, or the current out of, the summing
    node).

    Both responses must have died out in the last quarter of the window, or the
    window holds no pulse or is too short for the loop."""
    tail = grid >= 0.75 * grid[-1]
    for name, wave in (("forward", forward), ("return", ret)):
        peak = np.max(np.abs(wave))
        if peak == 0 or np.sqrt(np.mean(wave[tail] ** 2)) > 0.02 * peak:
            raise MeasureError(f"{name} response has not died out within the pulse window")
    vf = spectrum(grid, forward, frequencies)
    vr = spectrum(grid, ret, frequencies)
    if np.any(np.abs(vf) == 0):
        raise MeasureError("no injected pulse on the forward side")
    return -vr / vf


def double_injection(voltage_ratio, current_ratio):
    """Loop gain from a voltage injection (Tv = -Vr/Vf) and a current
    injection (Ti = -Ir/If) at the same break (Middlebrook):

        T = (Tv Ti - 1) / (Tv + Ti + 2)

    exact for any impedances on either side of the break. Tv alone is
    T (1 + Zr/Zf) + Zr/Zf, which equals T only where the forward side's
    impedance Zf is far above the return side's Zr."""
    tv, ti = np.asarray(voltage_ratio), np.asarray(current_ratio)
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("voltage and current injections give no loop gain")
    return (tv * ti - 1) / denominator


def phase_margin(frequencies, gain):
    """Unity-gain frequency and phase margin from loop-gain samples.

    The phase is unwrapped from the lowest frequency, where the loop gain of a
    stable feedback loop lies between -180 and 0 degrees.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain)
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("frequencies must rise")
    magnitude = np.abs(gain)
    phase = np.unwrap(np.angle(gain))
    if phase[0] > 0:
        phase -= 2 * np.pi
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise MeasureError("loop gain does not cross unity within the frequencies")
    k = int(below[0])
    x0, x1 = math.log(frequencies[k]), math.log(frequencies[k + 1])
    y0, y1 = math.log(magnitude[k]), math.log(magnitude[k + 1])
    x = x0 + (0 - y0) * (x1 - x0) / (y1 - y0)
    crossing = math.exp(x)
    angle = phase[k] + (phase[k + 1] - phase[k]) * (x - x0) / (x1 - x0)
    return crossing, 180.0 + math.degrees(angle)


# ------------------------------------------------------------------------------
# Gain from held output levels
# ------------------------------------------------------------------------------

def hold_means(time, output, error, stops, period, cycles):
    """Output and input error, each averaged over the last cycles periods of
    every hold. A whole number of periods removes the clocked ripple."""
    levels, errors = [], []
    for stop in stops:
        start = stop - cycles * period
        levels.append(window_mean(time, output, start, stop))
        errors.append(window_mean(time, error, start, stop))
    return np.array(levels), np.array(errors)


def secant_gains(levels, errors):
    """Gain (V/V) between neighbouring held levels, which must rise.

    The amplifier input follows its output with the same sign, so a falling
    error is a wrong sign and fails."""
    levels, errors = np.asarray(levels), np.asarray(errors)
    if levels.size < 2:
        raise MeasureError("at least two held levels are needed")
    steps = np.diff(levels)
    if np.any(steps < 0.02):
        raise MeasureError("held levels do not rise by at least 20 mV")
    slopes = np.diff(errors)
    if np.any(slopes <= 0):
        raise MeasureError("input error does not follow the output with the amplifier's sign")
    return 0.5 * (levels[1:] + levels[:-1]), steps / slopes


def centre_gain(levels, errors):
    """Gain (V/V) about mid-scale: the slope of a line through the held levels
    other than the outermost two. It spans more output than one secant, so an
    error of a microvolt on one hold moves it less."""
    levels, errors = np.asarray(levels), np.asarray(errors)
    if levels.size < 4:
        raise MeasureError("at least four held levels are needed")
    slope = np.polyfit(levels[1:-1], errors[1:-1], 1)[0]
    if slope <= 0:
        raise MeasureError("input error does not follow the output with the amplifier's sign")
    return float(1.0 / slope)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def cycle_means(time, wave, edges):
    """Average of wave over each clock period between consecutive edges."""
    return np.array([window_mean(time, wave, a, b) for a, b in zip(edges[:-1], edges[1:])])


def settle_cycles(means, target, tolerance):
    """Number of leading means that lie farther than tolerance from target,
    counting every mean up to the last one outside. A level still outside in
    the last two means has not settled: the whole record is returned as a lower
    bound, so the record must be longer than any limit it is held to."""
    means = np.asarray(means)
    if means.size < 4:
        raise MeasureError("too few cycles after the step")
    outside = np.nonzero(np.abs(means - target) > tolerance)[0]
    if outside.size and outside[-1] >= means.size - 2:
        return int(means.size)
    return 0 if outside.size == 0 else int(outside[-1]) + 1


def worst(values, pick):
    """Worst of several figures: pick is 'max' or 'min'."""
    values = list(values)
    if not values or any(v is None or not math.isfinite(v) for v in values):
        raise MeasureError("a figure to compare is missing")
    return max(values) if pick == "max" else min(values)


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def bench_loop(folder, preroll):
    waves = read_wrdata(os.path.join(folder, "loop.dat"))
    params = read_params(os.path.join(folder, "params.txt"))
    time = column(waves, "time")
    edges = rising_edges(time, column(waves, "clk"))
    period = float(np.median(np.diff(edges)))
    threshold = 0.5 * params["vddd"]
    at = edges + 0.25 * period
    at = at[at < time[-1]]
    valid = sample(time, column(waves, "bsvalid"), at) > threshold
    bits = (sample(time, column(waves, "bs"), at) > threshold).astype(int)
    length = int(params["cycles"])
    if preroll is None:
        preroll = int(params.get("preroll", 0))
    first = loop_window(at, valid, preroll, length)
    window = bits[first:first + length]
    start, stop = edges[first], edges[first + length - 1] + period

    cm = []
    for side in ("o1", "o2"):
        common = 0.5 * (column(waves, side + "p") + column(waves, side + "n"))
        cm.append(window_mean(time, common, start - period, start) - params["vcm"])
    cm_error = max(abs(value) for value in cm)

    power = sum(window_mean(time, column(waves, f"v{rail}") * column(waves, f"i{rail}"), start, stop)
                for rail in ("dda", "ddd"))
    print(f"bit_mean = {bit_average(window):.6f}")
    print(f"avg_error = {average_error(window, params['target']):.6f}")
    print(f"power_mw = {power * 1e3:.5f}")
    print(f"cm_start_mv = {cm_error * 1e3:.3f}")
    print(f"window_start_us = {start * 1e6:.4f}")
    if cm_error > 0.010:
        raise MeasureError(f"output common mode {cm_error * 1e3:.1f} mV from VCM at the window start")


# ------------------------------------------------------------------------------
# Loop integrity
# ------------------------------------------------------------------------------

def crossings(time, wave, threshold):
    """Times at which wave crosses threshold either way, interpolated."""
    above = wave >= threshold
    index = np.nonzero(above[:-1] != above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def falling_crossings(time, wave, threshold):
    above = wave >= threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def edges_outside(edges, clock_falls, window):
    """Number of edges that do not lie within window after a falling clock
    edge. An edge before the first falling clock edge is outside."""
    if len(clock_falls) == 0:
        raise MeasureError("no falling clock edge")
    edges = np.asarray(edges)
    index = np.searchsorted(clock_falls, edges, side="right") - 1
    lag = edges - np.asarray(clock_falls)[np.clip(index, 0, None)]
    return int(np.count_nonzero((index < 0) | (lag > window)))


def side_peak(time, sides, centre, start, stop):
    """Largest excursion of either side from centre over [start, stop]."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 16:
        raise MeasureError("too few points in the peak window")
    return max(float(np.max(np.abs(side[inside] - centre))) for side in sides)


def release_edge(time, clock_edges, reset, threshold, after):
    """The rising clock edge at which the integrator reset ends: the last one
    before reset falls. Reset must fall exactly once after the given time."""
    changes = crossings(time, reset, threshold)
    changes = changes[changes > after]
    if len(changes) != 1 or reset[-1] >= threshold:
        raise MeasureError(f"integrator reset changes {len(changes)} times after the ramp, one fall expected")
    before = clock_edges[clock_edges < changes[0]]
    if len(before) < 2:
        raise MeasureError("no full clock cycle before the reset ends")
    return float(before[-1])


def bench_loop_checks(folder, window=3e-9):
    waves = read_wrdata(os.path.join(folder, "loop.dat"))
    params = read_params(os.path.join(folder, "params.txt"))
    time = column(waves, "time")
    threshold = 0.5 * params["vddd"]
    settled = params["supply_ramp"]
    clock = column(waves, "clk")
    edges = rising_edges(time, clock)
    period = float(np.median(np.diff(edges)))

    # DAC drive edges against the falling clock edges, from the end of the ramp
    falls = falling_crossings(time, clock, threshold)
    total, outside = 0, 0
    for net in ("bit", "bitb"):
        found = crossings(time, column(waves, net), threshold)
        found = found[found > settled]
        total += len(found)
        outside += edges_outside(found, falls, window)

    # Last reset cycle
    release = release_edge(time, edges, column(waves, "intrst"), threshold, settled)
    reset = {}
    for stage in ("1", "2"):
        differential = column(waves, f"o{stage}p") - column(waves, f"o{stage}n")
        inside = (time >= release - period) & (time <= release)
        if np.count_nonzero(inside) < 16:
            raise MeasureError("too few points in the last reset cycle")
        reset[stage] = float(np.max(np.abs(differential[inside])))

    # Integrator peaks over the bitstream window
    at = edges + 0.25 * period
    at = at[at < time[-1]]
    valid = sample(time, column(waves, "bsvalid"), at) > threshold
    length = int(params["cycles"])
    first = loop_window(at, valid, int(params.get("preroll", 0)), length)
    start, stop = edges[first], edges[first + length - 1] + period
    peaks = {stage: side_peak(time, (column(waves, f"o{stage}p"), column(waves, f"o{stage}n")),
                              params["vcm"], start, stop) for stage in ("1", "2")}

    if total == 0:
        raise MeasureError("the DAC never switched")
    print(f"dac_edges = {total}")
    print(f"dac_edges_outside = {outside}")
    print(f"reset_int1_mv = {reset['1'] * 1e3:.3f}")
    print(f"reset_int2_mv = {reset['2'] * 1e3:.3f}")
    print(f"reset_mv = {worst(reset.values(), 'max') * 1e3:.3f}")
    print(f"peak_int1_v = {peaks['1']:.4f}")
    print(f"peak_int2_v = {peaks['2']:.4f}")
    print(f"peak_v = {worst(peaks.values(), 'max'):.4f}")
    print(f"release_us = {release * 1e6:.4f}")


# ------------------------------------------------------------------------------
# Loop gain and DC gain of the integrators
# ------------------------------------------------------------------------------

MIN_STEP_PAIRS = 15
PULSE_SIGNS = (1, -1, -1, 1)
PULSE_SPACING = 2
# Cycles of the first voltage and the first current pulse of each integrator
FIRST_PULSE = {"1": 0, "2": 8}
FIRST_CURRENT = {"1": 16, "2": 24}
PULSE_CYCLES = 32
HOLDS = 5

# The CMFB swaps its sampling capacitors every cycle, so the ripple repeats
# every two cycles and each hold is averaged over its last two.
HOLD_CYCLES = 2


def integrator_loop(waves, stage, first, period):
    """Unity-gain frequency (Hz) and phase margin (deg) of an integrator's
    loop, opened at its amplifier input, from the pulse run of ota_loop.

    Four voltage pulses in series with the gate give Tv from the gate and
    summing-node voltages; four current pulses into the gate give Ti from the
    injected current iz and the current is that flows on into the summing
    node, so that the gate takes iz - is and the summing node returns -is.
    All are differential, p less n."""
    time = column(waves, "time")
    lead, length = 0.05 * period, PULSE_SPACING * period
    frequencies = np.geomspace(0.2 / period, 20 / period, 400)

    def responses(first_cycle, waves_of):
        starts = [first - lead + (first_cycle + PULSE_SPACING * k) * period for k in range(len(PULSE_SIGNS))]
        sums = [signed_sum(time, wave, starts, PULSE_SIGNS, length, period / 2000) for wave in waves_of]
        return sums[0][0], [wave for _, wave in sums]

    grid, (vf, vr) = responses(FIRST_PULSE[stage], (column(waves, f"g{stage}p") - column(waves, f"g{stage}n"),
                                                    column(waves, f"s{stage}p") - column(waves, f"s{stage}n")))
    voltage_ratio = pulse_loop_gain(grid, vf, vr, frequencies)
    injected, onward = column(waves, f"iz{stage}"), column(waves, f"is{stage}")
    grid, (i_forward, i_return) = responses(FIRST_CURRENT[stage], (injected - onward, -onward))
    current_ratio = pulse_loop_gain(grid, i_forward, i_return, frequencies)
    return phase_margin(frequencies, double_injection(voltage_ratio, current_ratio))


def bench_ota_loop(folder):
    params = read_params(os.path.join(folder, "params.txt"))
    vcm, swing = params["vcm"], params["swing"]
    # The staircase moves were timed from this RC of Rd and a capacitor unit,
    # relative to tt
    print(f"rc_ratio = {params['rc_ratio']:.4f}")
    margins, crossings, gains, swings = {}, {}, {}, {}
    for mode in ("fast", "slow"):
        period = params[f"clock_{mode}"]
        first = params[f"pulse_{mode}"]
        lead = 0.05 * period
        waves = read_wrdata(os.path.join(folder, f"pulses_{mode}.dat"))
        time = column(waves, "time")
        for stage in ("1", "2"):
            common = 0.5 * (column(waves, f"o{stage}p") + column(waves, f"o{stage}n"))
            cm_error = window_mean(time, common, first - period, first) - vcm
            print(f"out_cm_int{stage}_{mode}_mv = {cm_error * 1e3:.3f}")
            print(f"cmfb_int{stage}_{mode}_v = {window_mean(time, column(waves, f'cmfb{stage}'), first - period, first):.4f}")
            if abs(cm_error) > 0.010:
                raise MeasureError(f"integrator {stage} common mode {cm_error * 1e3:.1f} mV from VCM before the pulses ({mode})")

            crossing, margin = integrator_loop(waves, stage, first, period)
            margins[(mode, stage)], crossings[(mode, stage)] = margin, crossing
            print(f"pm_int{stage}_{mode}_deg = {margin:.2f}")
            print(f"ugbw_int{stage}_{mode}_mhz = {crossing / 1e6:.2f}")

            # Both outputs must stay inside the swing while any pulse is read.
            inside = (time >= first - lead) & (time <= first - lead + PULSE_CYCLES * period)
            peak = max(np.max(np.abs(column(waves, f"o{stage}{side}")[inside] - vcm)) for side in "pn")
            print(f"out_peak_int{stage}_{mode}_v = {peak:.4f}")
            if peak > swing:
                raise MeasureError(f"integrator {stage} output {peak:.3f} V from VCM during the pulses ({mode})")

        stair = read_wrdata(os.path.join(folder, f"stair_{mode}.dat"))
        rtime = column(stair, "time")
        for stage in ("1", "2"):
            stops = [params[f"hold{stage}_{k}_{mode}"] for k in range(HOLDS)]
            output = column(stair, f"o{stage}p") - column(stair, f"o{stage}n")
            error = column(stair, f"s{stage}p") - column(stair, f"s{stage}n")
            levels, errors = hold_means(rtime, output, error, stops, period, HOLD_CYCLES)
            if levels[0] > -2 * swing or levels[-1] < 2 * swing:
                raise MeasureError(f"held levels of integrator {stage} do not span +-{swing} V a side ({mode})")
            _, secants = secant_gains(levels, errors)
            gains[(mode, stage)] = 20 * math.log10(centre_gain(levels, errors))
            swings[(mode, stage)] = 20 * math.log10(min(secants))
            print(f"gain_int{stage}_{mode}_db = {gains[(mode, stage)]:.2f}")
            print(f"gain_swing_int{stage}_{mode}_db = {swings[(mode, stage)]:.2f}")
            print(f"held_low_int{stage}_{mode}_v = {levels[0] / 2:.4f}")
            print(f"held_high_int{stage}_{mode}_v = {levels[-1] / 2:.4f}")

    print(f"gain_db = {worst(gains.values(), 'min'):.2f}")
    print(f"gain_fast_db = {worst([gains[('fast', s)] for s in '12'], 'min'):.2f}")
    print(f"gain_swing_db = {worst(swings.values(), 'min'):.2f}")
    print(f"pm_deg = {worst([margins[('fast', s)] for s in '12'], 'min'):.2f}")
    print(f"pm_slow_deg = {worst([margins[('slow', s)] for s in '12'], 'min'):.2f}")
    print(f"ugbw_mhz = {worst([crossings[('fast', s)] for s in '12'], 'min') / 1e6:.2f}")
    print(f"ugbw_slow_mhz = {worst([crossings[('slow', s)] for s in '12'], 'min') / 1e6:.2f}")


def bench_cmfb_step(folder):
    params = read_params(os.path.join(folder, "params.txt"))
    tolerance = params["tolerance"]
    results = []
    for mode in ("fast", "slow"):
        waves = read_wrdata(os.path.join(folder, f"step_{mode}.dat"))
        time = column(waves, "time")
        edges = rising_edges(time, column(waves, "clk"))
        step = params[f"step_{mode}"]

        # The DACs alternate each cycle, so the common mode is averaged over
        # pairs of cycles, counted from the first edge after the step, and
        # compared with VCM over the same pair.
        first = int(np.searchsorted(edges, step))
        pairs = edges[first::2]
        if len(pairs) < MIN_STEP_PAIRS + 1:
            raise MeasureError(f"only {2 * (len(pairs) - 1)} cycles after the step ({mode})")
        period = float(np.median(np.diff(edges)))
        vcm = column(waves, "vcm")
        reference = cycle_means(time, vcm, pairs)
        worst_stage = []
        for stage in ("1", "2"):
            common = 0.5 * (column(waves, f"o{stage}p") + column(waves, f"o{stage}n"))
            before = window_mean(time, common - vcm, step - 2 * period, step)
            offset = cycle_means(time, common, pairs) - reference
            cycles = 2 * settle_cycles(offset, 0.0, tolerance)
            worst_stage.append(cycles)
            print(f"settle_int{stage}_{mode}_cycles = {cycles}")
            print(f"cm_before_int{stage}_{mode}_mv = {before * 1e3:.3f}")
            print(f"cm_error_int{stage}_{mode}_mv = {offset[-1] * 1e3:.3f}")
        results.append(worst(worst_stage, "max"))
    print(f"settle_cycles = {worst(results, 'max')}")


def pin_figures(time, waves, edges, nominal):
    """IBIAS pin voltage, headroom to VDDA, pin current and MB0 current,
    averaged over the last two whole clock periods of a run."""
    if len(edges) < 3:
        raise MeasureError("fewer than three rising clock edges")
    start, stop = edges[-3], edges[-1]
    pin = window_mean(time, column(waves, "pin"), start, stop)
    supply = window_mean(time, column(waves, "vdda"), start, stop)
    current = window_mean(time, column(waves, "ipin"), start, stop)
    reference = window_mean(time, column(waves, "imb0"), start, stop)
    if not 0.9 * nominal <= current <= 1.1 * nominal:
        raise MeasureError(f"pin current {current * 1e6:.3f} uA is not within 10% of {nominal * 1e6:.1f} uA")
    return pin, supply - pin, current, reference


def bench_startup(folder):
    params = read_params(os.path.join(folder, "params.txt"))
    results, pins, headrooms = [], [], []
    for mode in ("fast", "slow"):
        waves = read_wrdata(os.path.join(folder, f"startup_{mode}.dat"))
        time = column(waves, "time")
        edges = rising_edges(time, column(waves, "clk"))
        ready = []
        for stage in ("1", "2"):
            common = 0.5 * (column(waves, f"o{stage}p") + column(waves, f"o{stage}n"))
            means = cycle_means(time, common, edges) - params["vcm"]
            outside = np.nonzero(np.abs(means) > params["cm_tolerance"])[0]
            if outside.size and outside[-1] >= len(means) - 2:
                raise MeasureError(f"integrator {stage} common mode not settled by the end ({mode})")
            ready.append(edges[outside[-1] + 1] if outside.size else edges[0])
        bias = column(waves, "vbn")
        final = bias[-1]
        off = np.nonzero(np.abs(bias - final) > params["bias_tolerance"] * abs(final))[0]
        if off.size and time[off[-1]] > time[-1] - 1e-6:
            raise MeasureError(f"bias not settled by the end ({mode})")
        ready.append(time[off[-1]] if off.size else time[0])
        value = (max(ready) - params["ramp_start"]) * 1e6
        print(f"ready_{mode}_us = {value:.3f}")
        results.append(value)

        pin, headroom, current, reference = pin_figures(time, waves, edges, params["ibias"])
        print(f"pin_{mode}_v = {pin:.4f}")
        print(f"headroom_{mode}_v = {headroom:.4f}")
        print(f"ibias_{mode}_ua = {current * 1e6:.4f}")
        print(f"mb0_{mode}_ua = {reference * 1e6:.4f}")
        print(f"mb0_share_{mode} = {reference / current:.5f}")
        pins.append(pin)
        headrooms.append(headroom)
    print(f"ready_us = {worst(results, 'max'):.3f}")
    print(f"pin_v = {worst(pins, 'max'):.4f}")
    print(f"headroom_v = {worst(headrooms, 'min'):.4f}")


# ------------------------------------------------------------------------------
# Retiming latch hold
# ------------------------------------------------------------------------------

def hold_margins(rises, closes, changes):
    """Time from the closing of the retiming latch to the first change of its
    input, after each rising clock edge. Every cycle must carry a change,
    because the bench flips the decision every cycle."""
    margins = []
    for rise, following in zip(rises, list(rises[1:]) + [np.inf]):
        close = closes[(closes > rise) & (closes < following)]
        change = changes[(changes > rise) & (changes < following)]
        if close.size == 0 or change.size == 0:
            raise MeasureError(f"no latch closing or decision change after the edge at {rise * 1e9:.2f} ns")
        margins.append(float(change[0] - close[0]))
    return np.array(margins)


def bench_retime_hold(folder, window=3e-9):
    waves = read_wrdata(os.path.join(folder, "hold.dat"))
    params = read_params(os.path.join(folder, "params.txt"))
    time = column(waves, "time")
    threshold = 0.5 * params["vddd"]
    clock = column(waves, "ck")
    start = params["window_start"]

    rises = rising_edges(time, clock, threshold)
    rises = rises[rises > start]
    if len(rises) < 4:
        raise MeasureError("fewer than four rising edges in the window")
    closes = falling_crossings(time, column(waves, "clkb"), threshold)
    changes = crossings(time, column(waves, "q"), threshold)
    margins = hold_margins(rises[:-1], closes, changes)

    falls = falling_crossings(time, clock, threshold)
    bits = crossings(time, column(waves, "bit"), threshold)
    bits = bits[bits > start]
    if bits.size == 0:
        raise MeasureError("the retiming latch output never switched")
    print(f"hold_cycles = {len(margins)}")
    print(f"hold_margin_ps = {np.min(margins) * 1e12:.1f}")
    print(f"bit_edges_outside = {edges_outside(bits, falls, window)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures from a bench's waveforms")
    parser.add_argument("bench", choices=["loop", "loop_checks", "ota_loop", "cmfb_step", "startup",
                                          "retime_hold"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--preroll", type=int, default=None,
                        help="cycles skipped after bs_valid (default: from params.txt)")
    args = parser.parse_args(argv)
    try:
        if args.bench == "loop":
            bench_loop(args.folder, args.preroll)
        elif args.bench == "loop_checks":
            bench_loop_checks(args.folder)
        elif args.bench == "ota_loop":
            bench_ota_loop(args.folder)
        elif args.bench == "cmfb_step":
            bench_cmfb_step(args.folder)
        elif args.bench == "retime_hold":
            bench_retime_hold(args.folder)
        else:
            bench_startup(args.folder)
    except (MeasureError, KeyError) as error:
        print(f"measure: {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
