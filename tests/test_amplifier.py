# ==============================================================================
# test_amplifier.py             Known-answer tests of the amplifier benches
# ==============================================================================

import math
import os

import numpy as np
import pytest

import measure
from measure import MeasureError

FAST = 78.125e-9
SLOW = 312.5e-9


# ------------------------------------------------------------------------------
# Synthetic loops
# ------------------------------------------------------------------------------

def two_pole(frequency, unity, second):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (2 * np.pi * unity) / s / (1 + s / (2 * np.pi * second))


def two_pole_answer(unity, second):
    """Exact crossing and margin of w0/(s(1+s/p))."""
    x = np.sqrt((-1 + np.sqrt(1 + 4 * (unity / second) ** 2)) / 2) * second
    return x, 90 - math.degrees(math.atan(x / second))


def trapezoid(time, start, amplitude, edge=0.5e-9, width=2e-9):
    return amplitude * np.interp(time, [start, start + edge, start + edge + width, start + 2 * edge + width],
                                 [0, 1, 1, 0], left=0, right=0)


def gate_ratio(frequency, size=0.17, corner=40e6):
    """Zr/Zf, the return side's impedance over the forward side's at a break:
    a gate capacitance against a summing node that is resistive up to corner
    and capacitive above it, 0.12 at 45 degrees at the corner."""
    x = 1j * np.asarray(frequency, dtype=float) / corner
    return size * x / (1 + x)


def seen_loop(frequency, unity, second, sign=1, ratio=None, kind="voltage"):
    """What an injection at the break reads of the loop sign*T: T itself
    where the break is ideal, else Tv = T(1 + a) + a for a voltage and
    Ti = T(1 + 1/a) + 1/a for a current, with a = Zr/Zf."""
    loop = sign * two_pole(frequency, unity, second)
    if ratio is None:
        return loop
    a = ratio(frequency)
    return loop * (1 + a) + a if kind == "voltage" else loop * (1 + 1 / a) + 1 / a


def pulse_run(period, unity, second, first=None, signs=(1, -1, -1, 1), ripple=1e-3, drift=2e3, sign=1,
              ratio=None, kind="voltage", amplitude=4e-3):
    """Forward and return responses of an injection into the loop sign*T,
    with four pulses two periods apart, a clocked ripple shared by both and
    a linear drift. For a voltage they are the voltages on either side of
    the break, for a current the current into the forward side and the
    current out of the return side. Returns the injection too."""
    step = period / 400
    count = 2 ** int(math.ceil(math.log2(48 * period / step)))
    time = np.arange(count) * step
    first = 4 * period if first is None else first
    injection = np.zeros_like(time)
    for k, pulse_sign in enumerate(signs):
        injection += trapezoid(time, first + measure.PULSE_SPACING * k * period, pulse_sign * amplitude)
    frequency = np.fft.rfftfreq(count, step)
    loop = np.empty(frequency.size, dtype=complex)
    loop[0] = 1e12
    loop[1:] = seen_loop(frequency[1:], unity, second, sign, ratio, kind)
    spectrum = np.fft.rfft(injection)
    forward = np.fft.irfft(spectrum / (1 + loop), count)
    ret = np.fft.irfft(-loop * spectrum / (1 + loop), count)
    phase = 2 * np.pi * time / period
    common = (amplitude / 4e-3) * (ripple * (np.sin(phase) + 0.4 * np.sin(3 * phase + 0.7)) + drift * 1e-3 * time)
    return time, forward + common, ret + 0.6 * common, first, injection


def measured_margin(period, time, forward, ret, first, signs=(1, -1, -1, 1)):
    lead = 0.05 * period
    spacing = measure.PULSE_SPACING * period
    starts = [first - lead + k * spacing for k in range(len(signs))]
    grid, vf = measure.signed_sum(time, forward, starts, signs, spacing, period / 2000)
    _, vr = measure.signed_sum(time, ret, starts, signs, spacing, period / 2000)
    frequencies = np.geomspace(0.2 / period, 20 / period, 400)
    return measure.phase_margin(frequencies, measure.pulse_loop_gain(grid, vf, vr, frequencies))


# ------------------------------------------------------------------------------
# Phase margin
# ------------------------------------------------------------------------------

def test_phase_margin_known_answer():
    frequencies = np.geomspace(1e6, 1e9, 40)
    crossing, margin = measure.phase_margin(frequencies, two_pole(frequencies, 50e6, 100e6))
    x, expected = two_pole_answer(50e6, 100e6)
    assert crossing == pytest.approx(x, rel=0.02)
    assert margin == pytest.approx(expected, abs=1.0)


def test_phase_margin_sign_of_gain_matters():
    frequencies = np.geomspace(1e6, 1e9, 40)
    gain = two_pole(frequencies, 50e6, 100e6)
    _, margin = measure.phase_margin(frequencies, gain)
    _, flipped = measure.phase_margin(frequencies, -gain)
    assert abs(abs(flipped - margin) - 180) < 1.0


def test_phase_margin_needs_a_crossing():
    frequencies = np.geomspace(1e6, 1e7, 10)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, two_pole(frequencies, 1e9, 1e10))


# ------------------------------------------------------------------------------
# Loop gain from pulses
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("unity, second", [(40e6, 80e6), (40e6, 160e6), (60e6, 90e6)])
def test_pulse_loop_gain_known_answer(unity, second):
    # a margin of 60 or 76 degrees, read through the clocked ripple and a drift
    # that are each far larger than the response near the crossing
    time, forward, ret, first, _ = pulse_run(FAST, unity, second)
    crossing, margin = measured_margin(FAST, time, forward, ret, first)
    x, expected = two_pole_answer(unity, second)
    assert crossing == pytest.approx(x, rel=0.02)
    assert margin == pytest.approx(expected, abs=1.0)


def test_pulse_loop_gain_slow_range_scales():
    time, forward, ret, first, _ = pulse_run(SLOW, 10e6, 20e6)
    crossing, margin = measured_margin(SLOW, time, forward, ret, first)
    x, expected = two_pole_answer(10e6, 20e6)
    assert crossing == pytest.approx(x, rel=0.02)
    assert margin == pytest.approx(expected, abs=1.0)


def test_pulse_loop_gain_catches_swaps():
    time, forward, ret, first, _ = pulse_run(FAST, 40e6, 80e6)
    # forward and return swapped: the inverse loop never crosses unity downwards
    with pytest.raises(MeasureError):
        measured_margin(FAST, time, ret, forward, first)


def test_pulse_windows_must_hold_the_decay():
    time, forward, ret, first, _ = pulse_run(FAST, 40e6, 80e6)
    # windows half a period late open after the pulses have started, so the
    # previous window's pulse has not died out at their end
    with pytest.raises(MeasureError):
        measured_margin(FAST, time, forward, ret, first + 2.5 * FAST)
    # a loop too slow to settle within two periods
    time, forward, ret, first, _ = pulse_run(FAST, 2e6, 2.2e6)
    with pytest.raises(MeasureError):
        measured_margin(FAST, time, forward, ret, first)


def test_double_injection_exact():
    frequencies = np.geomspace(1e6, 1e9, 50)
    loop = two_pole(frequencies, 50e6, 90e6)
    a = gate_ratio(frequencies)
    tv = seen_loop(frequencies, 50e6, 90e6, ratio=gate_ratio)
    ti = seen_loop(frequencies, 50e6, 90e6, ratio=gate_ratio, kind="current")
    assert np.allclose(measure.double_injection(tv, ti), loop, rtol=1e-12)
    # the voltage alone reads the loop with the summing node's share added
    assert np.allclose(tv, loop * (1 + a) + a, rtol=1e-12)


def double_injection_run(period, unity, second, ratio=gate_ratio):
    """Waves of integrator1 in a synthetic pulse run, voltage pulses at cycle
    0 and current pulses at cycle 16, and the time of the first pulse."""
    first = 4 * period
    time, vf, vr, _, _ = pulse_run(period, unity, second, first=first, ratio=ratio)
    _, _, i_return, _, injected = pulse_run(period, unity, second, first=first + 16 * period,
                                            ratio=ratio, kind="current", amplitude=10e-6)
    waves = {"time": time, "g1p": 0.55 + vf / 2, "g1n": 0.55 - vf / 2, "s1p": 0.55 + vr / 2, "s1n": 0.55 - vr / 2,
             "iz1": injected, "is1": -i_return}
    return waves, first


def double_injection_margin(period, unity, second, ratio=gate_ratio):
    """Crossing and margin through integrator_loop of double_injection_run."""
    waves, first = double_injection_run(period, unity, second, ratio)
    return measure.integrator_loop(waves, "1", first, period)


@pytest.mark.parametrize("unity, second", [(40e6, 80e6), (60e6, 90e6)])
def test_double_injection_known_answer(unity, second):
    x, expected = two_pole_answer(unity, second)
    crossing, margin = double_injection_margin(FAST, unity, second)
    assert crossing == pytest.approx(x, rel=0.02)
    assert margin == pytest.approx(expected, abs=1.0)
    # the voltage pulses alone, read as if the gate were the only high
    # impedance, overstate this margin by several degrees
    time, forward, ret, first, _ = pulse_run(FAST, unity, second, ratio=gate_ratio)
    _, voltage_only = measured_margin(FAST, time, forward, ret, first)
    assert voltage_only - expected > 3.0


def test_double_injection_slow_range_scales():
    x, expected = two_pole_answer(8e6, 16e6)
    crossing, margin = double_injection_margin(SLOW, 8e6, 16e6, ratio=lambda f: gate_ratio(f, corner=8e6))
    assert crossing == pytest.approx(x, rel=0.02)
    assert margin == pytest.approx(expected, abs=1.0)


def test_double_injection_catches_a_swapped_current():
    waves, first = double_injection_run(FAST, 40e6, 80e6)
    # the current into the gate read as the current on into the summing node
    waves["is1"] = waves["iz1"] - waves["is1"]
    _, expected = two_pole_answer(40e6, 80e6)
    try:
        _, margin = measure.integrator_loop(waves, "1", first, FAST)
    except MeasureError:
        return
    assert abs(margin - expected) > 5.0


def test_signed_sum_rejects_bad_plans():
    time = np.linspace(0, 1e-6, 1000)
    wave = np.sin(time * 1e7)
    with pytest.raises(MeasureError):
        measure.signed_sum(time, wave, [1e-7, 2e-7], [1, 1], 1e-7, 1e-9)
    with pytest.raises(MeasureError):
        measure.signed_sum(time, wave, [1e-7], [1, -1], 1e-7, 1e-9)
    with pytest.raises(MeasureError):
        measure.signed_sum(time, wave, [8e-7, 9.5e-7], [1, -1], 1e-7, 1e-9)


# ------------------------------------------------------------------------------
# Gain from held levels
# ------------------------------------------------------------------------------

LEVELS = np.array([-0.72, -0.31, 0.0, 0.31, 0.76])


def held_errors(levels, gains, offset=2e-4):
    return offset + np.concatenate(([0.0], np.cumsum(np.diff(levels) / np.asarray(gains))))


def test_secant_gains_known_answer():
    gains = [1500, 3000, 3000, 1200]
    errors = held_errors(LEVELS, gains)
    _, secants = measure.secant_gains(LEVELS, errors)
    assert np.allclose(secants, gains, rtol=1e-9)
    # the centre uses the four inner holds, where the gain is 3000 throughout
    assert measure.centre_gain(LEVELS, errors) == pytest.approx(3000)
    # the lowest secant is picked whichever side it is on
    assert min(measure.secant_gains(LEVELS, held_errors(LEVELS, gains[::-1]))[1]) == pytest.approx(1200)


def test_centre_gain_needs_holds_and_sign():
    errors = held_errors(LEVELS, [2000] * 4)
    assert measure.centre_gain(LEVELS, errors) == pytest.approx(2000)
    with pytest.raises(MeasureError):
        measure.centre_gain(LEVELS, -errors)
    with pytest.raises(MeasureError):
        measure.centre_gain(LEVELS[:3], errors[:3])


def test_secant_gains_reject_wrong_sign_and_close_levels():
    errors = held_errors(LEVELS, [2000] * 4)
    with pytest.raises(MeasureError):
        measure.secant_gains(LEVELS, -errors)
    with pytest.raises(MeasureError):
        measure.secant_gains(np.array([-0.1, -0.095, 0.1]), np.array([0.0, 1e-5, 1e-4]))
    with pytest.raises(MeasureError):
        measure.secant_gains(LEVELS[::-1], errors[::-1])


def staircase(period, levels, gains, ripple=2e-3, swap=0.0):
    """Output and error of an integrator held at each level for four periods,
    with a clocked ripple on both, and swap of it at half the clock rate, as
    the CMFB's alternating capacitors give."""
    step = period / 200
    time = np.arange(0, (7.3 * len(levels) + 4) * period, step)
    errors = held_errors(levels, gains)
    output = np.zeros_like(time)
    error = np.zeros_like(time)
    stops = []
    for k, (level, value) in enumerate(zip(levels, errors)):
        start, stop = (2 + 7.3 * k) * period, (6 + 7.3 * k) * period
        previous = levels[k - 1] if k else 0.0
        moving = (time >= start - 2 * period) & (time < start)
        output[moving] = previous + (level - previous) * (time[moving] - start + 2 * period) / (2 * period)
        holding = (time >= start) & (time < stop + 2 * period)
        output[holding] = level
        error[holding] = value
        stops.append(stop)
    phase = 2 * np.pi * time / period
    output = output + ripple * np.sin(phase) + swap * ripple * np.sin(phase / 2)
    error = error + 5 * ripple * np.cos(phase) + 5 * swap * ripple * np.cos(phase / 2 + 0.3)
    return time, output, error, stops


def misread(time, output, error, stops, cycles, gains):
    """True when the holds averaged over cycles give secants off the gains,
    or none at all."""
    levels, errors = measure.hold_means(time, output, error, stops, FAST, cycles)
    try:
        _, secants = measure.secant_gains(levels, errors)
    except MeasureError:
        return True
    return not np.allclose(secants, gains, rtol=0.05)


def test_hold_means_remove_the_ripple():
    gains = [1500, 3000, 2500, 1200]
    time, output, error, stops = staircase(FAST, LEVELS, gains)
    levels, errors = measure.hold_means(time, output, error, stops, FAST, 3)
    assert np.allclose(levels, LEVELS, atol=1e-6)
    _, secants = measure.secant_gains(levels, errors)
    assert np.allclose(secants, gains, rtol=0.01)
    # averaging over a part of a period leaves the ripple in: the holds end at
    # different clock phases, so the secants are misread or lose their sign
    assert misread(time, output, error, stops, 2.5, gains)


def test_hold_means_over_the_cmfb_period():
    gains = [1500, 3000, 2500, 1200]
    time, output, error, stops = staircase(FAST, LEVELS, gains, swap=1.0)
    levels, errors = measure.hold_means(time, output, error, stops, FAST, measure.HOLD_CYCLES)
    _, secants = measure.secant_gains(levels, errors)
    assert np.allclose(secants, gains, rtol=0.01)
    # three cycles take one phase of the CMFB twice
    assert misread(time, output, error, stops, 3, gains)


# ------------------------------------------------------------------------------
# Common-mode settling
# ------------------------------------------------------------------------------

def test_settle_cycles_known_answer():
    offsets = 0.1 * np.exp(-np.arange(30) / 3.0)
    # 0.1 exp(-n/3) < 2e-3 from n = 12
    assert measure.settle_cycles(offsets, 0.0, 2e-3) == 12


def test_settle_cycles_stuck_level_gives_the_record():
    # settled and flat, but 20 mV from VCM: a loop stuck at a wrong level reads
    # as the whole record, a lower bound
    offsets = 0.02 + 0.1 * np.exp(-np.arange(30) / 3.0)
    assert measure.settle_cycles(offsets, 0.0, 2e-3) == 30
    # still outside in the last mean but one: not settled either
    offsets = np.concatenate((np.full(28, 0.01), [0.0]))
    assert measure.settle_cycles(offsets, 0.0, 2e-3) == 29


def test_settle_cycles_needs_cycles():
    with pytest.raises(MeasureError):
        measure.settle_cycles(np.zeros(3), 0.0, 1e-3)


# ------------------------------------------------------------------------------
# Bench post-processing
# ------------------------------------------------------------------------------

def write_columns(path, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures_of(output):
    return {key: float(value) for key, value in
            (line.split(" = ") for line in output.strip().splitlines())}


def write_ota_case(folder, loops, gains, peak=0.05):
    """loops[(mode, stage)] = (unity, second); gains[(mode, stage)] = centre gain."""
    params = {"vcm": 0.55, "swing": 0.31, "rc_ratio": 1.0}
    for mode, period in (("fast", FAST), ("slow", SLOW)):
        first = 30 * period
        columns = {}
        for stage, offset in (("1", 0), ("2", 8)):
            ratio = (lambda f, p=period: gate_ratio(f, corner=0.5 / p))
            time, forward, ret, _, _ = pulse_run(period, *loops[(mode, stage)], first=first + offset * period,
                                                 ratio=ratio)
            _, i_forward, i_return, _, injected = pulse_run(period, *loops[(mode, stage)], ratio=ratio,
                                                            first=first + (offset + 16) * period, kind="current",
                                                            amplitude=10e-6)
            columns.setdefault("time", time)
            columns[f"iz{stage}"] = injected
            columns[f"is{stage}"] = -i_return
            columns[f"v(g{stage}p)"] = 0.55 + forward / 2
            columns[f"v(g{stage}n)"] = 0.55 - forward / 2
            columns[f"v(s{stage}p)"] = 0.55 + ret / 2
            columns[f"v(s{stage}n)"] = 0.55 - ret / 2
            swing = peak * np.sin(2 * np.pi * time / (7 * period))
            columns[f"v(o{stage}p)"] = 0.55 + swing
            columns[f"v(o{stage}n)"] = 0.55 - swing
            columns[f"cmfb{stage}"] = np.full_like(time, 0.36)
        write_columns(os.path.join(folder, f"pulses_{mode}.dat"), columns)
        params[f"clock_{mode}"] = period
        params[f"pulse_{mode}"] = first

        columns = {}
        for stage in ("1", "2"):
            centre = gains[(mode, stage)]
            time, output, error, stops = staircase(period, LEVELS, [0.6 * centre, centre, centre,
                                                                    0.7 * centre], swap=1.0)
            columns.setdefault("time", time + (0 if stage == "1" else 0))
            columns[f"v(o{stage}p)"] = 0.55 + output / 2
            columns[f"v(o{stage}n)"] = 0.55 - output / 2
            columns[f"v(s{stage}p)"] = 0.55 + error / 2
            columns[f"v(s{stage}n)"] = 0.55 - error / 2
            for k, stop in enumerate(stops):
                params[f"hold{stage}_{k}_{mode}"] = stop
        write_columns(os.path.join(folder, f"stair_{mode}.dat"), columns)
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        for key, value in params.items():
            handle.write(f"{key} {value:.12e}\n")


OTA_LOOPS = {("fast", "1"): (45e6, 120e6), ("fast", "2"): (40e6, 80e6),
             ("slow", "1"): (8e6, 24e6), ("slow", "2"): (6e6, 10e6)}
OTA_GAINS = {("fast", "1"): 3000, ("fast", "2"): 4000, ("slow", "1"): 2000, ("slow", "2"): 5000}


def test_bench_ota_loop_known_answer(tmp_path, capsys):
    write_ota_case(str(tmp_path), OTA_LOOPS, OTA_GAINS)
    assert measure.main(["ota_loop", "--folder", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["pm_deg"] == pytest.approx(two_pole_answer(40e6, 80e6)[1], abs=1.0)
    assert figures["pm_slow_deg"] == pytest.approx(two_pole_answer(6e6, 10e6)[1], abs=1.0)
    assert figures["ugbw_mhz"] == pytest.approx(two_pole_answer(40e6, 80e6)[0] / 1e6, rel=0.02)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2000), abs=0.1)
    assert figures["gain_fast_db"] == pytest.approx(20 * math.log10(3000), abs=0.1)
    assert figures["gain_swing_db"] == pytest.approx(20 * math.log10(0.6 * 2000), abs=0.1)
    assert figures["held_high_int1_fast_v"] == pytest.approx(0.38, abs=1e-3)


def test_bench_ota_loop_worst_in_both_orders(tmp_path, capsys):
    swapped_loops = {("fast", "1"): OTA_LOOPS[("fast", "2")], ("fast", "2"): OTA_LOOPS[("fast", "1")],
                     ("slow", "1"): OTA_LOOPS[("slow", "2")], ("slow", "2"): OTA_LOOPS[("slow", "1")]}
    swapped_gains = {("fast", "1"): 2000, ("fast", "2"): 5000, ("slow", "1"): 3000, ("slow", "2"): 4000}
    write_ota_case(str(tmp_path), swapped_loops, swapped_gains)
    assert measure.main(["ota_loop", "--folder", str(tmp_path)]) == 0
    figures = figures_of(capsys.readouterr().out)
    assert figures["pm_deg"] == pytest.approx(two_pole_answer(40e6, 80e6)[1], abs=1.0)
    assert figures["pm_slow_deg"] == pytest.approx(two_pole_answer(6e6, 10e6)[1], abs=1.0)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(2000), abs=0.1)
    assert figures["gain_fast_db"] == pytest.approx(20 * math.log10(2000), abs=0.1)


def test_bench_ota_loop_output_past_the_swing_fails(tmp_path):
    write_ota_case(str(tmp_path), OTA_LOOPS, OTA_GAINS, peak=0.4)
    assert measure.main(["ota_loop", "--folder", str(tmp_path)]) == 1


def test_bench_ota_loop_missing_file_fails(tmp_path):
    write_ota_case(str(tmp_path), OTA_LOOPS, OTA_GAINS)
    os.remove(tmp_path / "stair_slow.dat")
    assert measure.main(["ota_loop", "--folder", str(tmp_path)]) == 1


def write_step_case(folder, mode, step_cycle, hold, stuck=(0.0, 0.0), alternate=1.5e-3, after=40):
    """VCM steps from 0.55 to 0.65 V; integrator n stays 50 mV off for hold[n]
    cycles after the first edge past the step, then ends stuck[n] from VCM.
    Every cycle alternates by +-alternate, as the DACs make it do."""
    period = FAST if mode == "fast" else SLOW
    time = np.arange(0, (step_cycle + after) * period, period / 50)
    cycle = np.floor(time / period - 0.5).astype(int)
    step_time = (step_cycle + 0.8) * period
    vcm = np.where(time >= step_time, 0.65, 0.55)
    columns = {"time": time, "v(clk)": np.where((time / period) % 1.0 >= 0.5, 1.2, 0.0), "v(vcm)": vcm}
    first = step_cycle + 1
    for stage, cycles, offset in zip("12", hold, stuck):
        late = np.where((time >= step_time) & (cycle < first + cycles), -0.05, 0.0)
        common = vcm + late + np.where(time >= step_time, offset, 0.0) + alternate * (-1.0) ** cycle
        common += np.where(time < step_time, 0.002 * (stage == "2"), 0.0)
        columns[f"v(o{stage}p)"] = common + 0.1
        columns[f"v(o{stage}n)"] = common - 0.1
    write_columns(os.path.join(folder, f"step_{mode}.dat"), columns)
    return step_time


def run_step_case(folder, fast, slow, capsys, stuck=(0.0, 0.0)):
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write("tolerance 1e-2\n")
        handle.write(f"step_fast {write_step_case(folder, 'fast', 10, fast, stuck):.9e}\n")
        handle.write(f"step_slow {write_step_case(folder, 'slow', 10, slow):.9e}\n")
    code = measure.main(["cmfb_step", "--folder", folder])
    return code, figures_of(capsys.readouterr().out) if code == 0 else None


def test_cmfb_step_known_answer(tmp_path, capsys):
    # pair averages over the DAC alternation, from the first edge past the step
    code, figures = run_step_case(str(tmp_path), (10, 6), (4, 14), capsys)
    assert code == 0
    assert figures["settle_int1_fast_cycles"] == 10
    assert figures["settle_int2_fast_cycles"] == 6
    assert figures["settle_int2_slow_cycles"] == 14
    assert figures["settle_cycles"] == 14
    assert figures["cm_error_int1_fast_mv"] == pytest.approx(0.0, abs=0.1)
    # read before the step, not across it
    assert figures["cm_before_int2_fast_mv"] == pytest.approx(2.0, abs=0.3)


def test_cmfb_step_worst_in_both_orders(tmp_path, capsys):
    assert run_step_case(str(tmp_path), (4, 16), (8, 2), capsys)[1]["settle_cycles"] == 16
    assert run_step_case(str(tmp_path), (8, 2), (4, 16), capsys)[1]["settle_cycles"] == 16


def test_cmfb_step_stuck_level_fails(tmp_path, capsys):
    # integrator2 settles quickly but 15 mV short of the new VCM: the figure is
    # the whole record after the step, which fails a limit of 20 cycles
    code, figures = run_step_case(str(tmp_path), (4, 2), (4, 2), capsys, stuck=(0.0, -0.015))
    assert code == 0
    assert figures["settle_int2_fast_cycles"] >= 30
    assert figures["settle_cycles"] >= 30
    assert figures["cm_error_int2_fast_mv"] == pytest.approx(-15.0, abs=0.5)


def test_cmfb_step_short_record_fails(tmp_path, capsys):
    with open(tmp_path / "params.txt", "w") as handle:
        handle.write("tolerance 1e-2\n")
        handle.write(f"step_fast {write_step_case(str(tmp_path), 'fast', 10, (4, 2), after=12):.9e}\n")
        handle.write(f"step_slow {write_step_case(str(tmp_path), 'slow', 10, (4, 2), after=12):.9e}\n")
    # ten cycles of record after the step: too short to read an unsettled loop
    assert measure.main(["cmfb_step", "--folder", str(tmp_path)]) == 1


def test_cmfb_step_missing_file_fails(tmp_path):
    with open(tmp_path / "params.txt", "w") as handle:
        handle.write("tolerance 1e-2\nstep_fast 1e-6\nstep_slow 1e-6\n")
    assert measure.main(["cmfb_step", "--folder", str(tmp_path)]) == 1
