# ==============================================================================
# test_measure.py               Known-answer tests of the bench measurements
# ==============================================================================

import math
import os

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


# ------------------------------------------------------------------------------
# Bitstream average
# ------------------------------------------------------------------------------

def test_bit_average_known_answer():
    bits = np.array([1, 1, 1, 0] * 64)
    assert measure.bit_average(bits) == pytest.approx(0.5)
    assert measure.average_error(bits, 0.5) == pytest.approx(0.0)


def test_bit_average_catches_sign_and_scale():
    bits = np.array([0, 0, 0, 1] * 64)
    assert measure.bit_average(bits) == pytest.approx(-0.5)
    assert measure.average_error(bits, 0.5) == pytest.approx(1.0)
    # three ones in eight is 0.25 of a one-sided average but -0.25 as +-1 values
    assert measure.bit_average(np.array([1, 1, 1, 0, 0, 0, 0, 0])) == pytest.approx(-0.25)


def test_bit_average_rejects_garbage():
    with pytest.raises(MeasureError):
        measure.bit_average(np.array([]))
    with pytest.raises(MeasureError):
        measure.bit_average(np.array([0, 1, 2]))


def test_loop_window_starts_at_valid():
    valid = np.array([0, 0, 0, 1, 1, 1, 1, 1, 1, 1], dtype=bool)
    assert measure.loop_window(np.arange(10), valid, 0, 5) == 3
    assert measure.loop_window(np.arange(10), valid, 2, 5) == 5
    with pytest.raises(MeasureError):
        measure.loop_window(np.arange(10), valid, 3, 5)
    with pytest.raises(MeasureError):
        measure.loop_window(np.arange(10), np.zeros(10, dtype=bool), 0, 5)
    with pytest.raises(MeasureError):
        measure.loop_window(np.arange(10), np.array([0, 1, 1, 0, 1, 1, 1, 1, 1, 1], dtype=bool), 0, 5)


# ------------------------------------------------------------------------------
# Edges and sampling
# ------------------------------------------------------------------------------

def clock_wave(period, cycles, step=1e-10, delay=0.0):
    time = np.arange(0, cycles * period, step)
    phase = ((time - delay) % period) / period
    return time, np.where(phase >= 0.5, 1.2, 0.0)


def test_rising_edges_are_rising():
    time, clock = clock_wave(100e-9, 10)
    edges = measure.rising_edges(time, clock)
    assert np.allclose(np.diff(edges), 100e-9, rtol=1e-6)
    # the first rise is at half a period; a falling-edge detector would give 0 or 100 ns
    assert edges[0] == pytest.approx(50e-9, abs=0.2e-9)


def test_rising_edges_need_a_clock():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasureError):
        measure.rising_edges(time, np.zeros_like(time))


def test_window_mean_known_answer():
    time = np.linspace(0, 1e-6, 1001)
    ramp = time / 1e-6
    assert measure.window_mean(time, ramp, 0, 1e-6) == pytest.approx(0.5)
    assert measure.window_mean(time, ramp, 0.5e-6, 1e-6) == pytest.approx(0.75)
    with pytest.raises(MeasureError):
        measure.window_mean(time, ramp, 0.5e-6, 2e-6)


# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------

def two_pole(frequency, unity, second):
    s = 2j * np.pi * np.asarray(frequency)
    return (2 * np.pi * unity) / s / (1 + s / (2 * np.pi * second))


def test_phase_margin_known_answer():
    frequencies = np.geomspace(1e6, 1e9, 40)
    gain = two_pole(frequencies, 50e6, 100e6)
    crossing, margin = measure.phase_margin(frequencies, gain)
    # exact crossing of w/(s(1+s/p)) with p = 2 w0: |T| = 1 at x = 0.786 w0 ... solve
    x = np.sqrt((-1 + np.sqrt(1 + 4 * (50 / 100) ** 2)) / 2) * 100e6
    expected = 90 - math.degrees(math.atan(x / 100e6))
    assert crossing == pytest.approx(x, rel=0.02)
    assert margin == pytest.approx(expected, abs=1.0)


def test_phase_margin_sign_of_gain_matters():
    frequencies = np.geomspace(1e6, 1e9, 40)
    gain = two_pole(frequencies, 50e6, 100e6)
    _, margin = measure.phase_margin(frequencies, gain)
    _, flipped = measure.phase_margin(frequencies, -gain)
    # a loop with positive feedback lands 180 degrees away
    assert abs(abs(flipped - margin) - 180) < 1.0


def test_phase_margin_needs_a_crossing():
    frequencies = np.geomspace(1e6, 1e7, 10)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, two_pole(frequencies, 1e9, 1e10))


def test_loop_gain_from_injection():
    f0 = 400e3
    tones = [11 * f0, 37 * f0, 121 * f0, 283 * f0]
    time = np.arange(0, 1 / f0, 0.05e-9)
    truth = two_pole(tones, 50e6, 150e6)
    # series injection: forward = v + ret, ret = -T forward, so forward = v/(1+T)
    forward = np.zeros_like(time)
    ret = np.zeros_like(time)
    for frequency, t in zip(tones, truth):
        vf = 1e-3 / (1 + t)
        vr = -t * vf
        forward += np.real(vf * np.exp(2j * np.pi * frequency * time))
        ret += np.real(vr * np.exp(2j * np.pi * frequency * time))
    gain = measure.loop_gain(time, forward, ret, tones, time[0], time[-1])
    assert np.allclose(gain, truth, rtol=1e-3)
    swapped = measure.loop_gain(time, ret, forward, tones, time[0], time[-1])
    assert not np.allclose(swapped, truth, rtol=0.1)

    # an integrator drift of 5 mV across the window, shared by both sides
    drift = 5e-3 * time * f0
    drifting = measure.loop_gain(time, forward + drift, ret + drift, tones, time[0], time[-1])
    assert np.allclose(drifting, truth, rtol=1e-3)


# ------------------------------------------------------------------------------
# Gain from a ramp
# ------------------------------------------------------------------------------

def test_incremental_gain_known_answer():
    output = np.linspace(-0.6, 0.6, 2001)
    gain = np.where(np.abs(output) < 0.4, 2000.0, 1000.0)
    error = -np.cumsum(np.gradient(output) / gain) + 3e-3
    centres, gains = measure.incremental_gain(output, error, np.array([-0.6, -0.45, -0.1, 0.1, 0.45, 0.6]))
    assert gains[2] == pytest.approx(2000, rel=0.02)
    assert gains[0] == pytest.approx(1000, rel=0.02)
    assert gains[-1] == pytest.approx(1000, rel=0.02)
    assert min(gains) == pytest.approx(1000, rel=0.02)


def test_clock_average_removes_ripple():
    # 60 dB of gain on a 16-cycle ramp, with 0.5 mV of clocked ripple on the
    # error: raw samples read far from 1000, the clock average within 2%
    period = 78.125e-9
    time = np.arange(0, 18 * period, period / 200)
    output = 0.6 - 1.2 * time / (16 * period)
    phase = 2 * np.pi * time / period
    error = -output / 1000.0 + 0.5e-3 * np.sin(phase) + 0.3e-3 * np.sin(2 * phase + 1.0)
    start, stop = period, 17 * period
    inside = (time >= start) & (time <= stop)
    _, raw = measure.incremental_gain(output[inside], error[inside], np.array([-0.1, 0.1]))
    assert abs(raw[0] - 1000) > 100
    smooth_output = measure.clock_average(time, output, period, start, stop)
    smooth_error = measure.clock_average(time, error, period, start, stop)
    _, gain = measure.incremental_gain(smooth_output, smooth_error, np.array([-0.1, 0.1]))
    assert gain[0] == pytest.approx(1000, rel=0.02)


def test_clock_average_needs_the_window():
    time = np.linspace(0, 1e-6, 1000)
    with pytest.raises(MeasureError):
        measure.clock_average(time, time, 1e-7, 0.5e-6, 0.6e-6)
    with pytest.raises(MeasureError):
        measure.clock_average(time, time, 1e-7, 0.5e-6, 1.5e-6)


def test_incremental_gain_rejects_empty_bin():
    output = np.linspace(-0.1, 0.1, 100)
    with pytest.raises(MeasureError):
        measure.incremental_gain(output, output * 1e-3, np.array([0.2, 0.3]))


# ------------------------------------------------------------------------------
# Settling and worst case
# ------------------------------------------------------------------------------

def test_settle_cycles_known_answer():
    means = np.concatenate((np.zeros(5), 0.1 * np.exp(-np.arange(40) / 3.0) + 0.02))
    # the step is at index 5; 0.1 exp(-n/3) < 1e-3 from n = 14
    assert measure.settle_cycles(means, 5, 1e-3) == 14


def test_settle_cycles_not_settled_fails():
    means = np.concatenate((np.zeros(5), 0.05 * np.sin(np.arange(20))))
    with pytest.raises(MeasureError):
        measure.settle_cycles(means, 5, 1e-3)


def test_worst_picks_in_both_orders():
    assert measure.worst([3, 17], "max") == 17
    assert measure.worst([17, 3], "max") == 17
    assert measure.worst([61.0, 74.0], "min") == 61.0
    assert measure.worst([74.0, 61.0], "min") == 61.0
    with pytest.raises(MeasureError):
        measure.worst([], "max")
    with pytest.raises(MeasureError):
        measure.worst([1.0, float("nan")], "min")


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(str(tmp_path / "none.dat"))
    with pytest.raises(MeasureError):
        measure.read_params(str(tmp_path / "none.txt"))
    assert measure.main(["loop", "--folder", str(tmp_path)]) == 1


def test_garbled_files_fail():
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "garbled.dat"))
    with pytest.raises(MeasureError):
        measure.read_wrdata(os.path.join(CASES, "short_row.dat"))
    with pytest.raises(MeasureError):
        measure.read_params(os.path.join(CASES, "params_garbled.txt"))


def write_loop_case(folder, bits, valid_from, cm_offset=0.0):
    period = 78.125e-9
    step = period / 40
    cycles = len(bits)
    time = np.arange(0, (cycles + 1) * period, step)
    phase = (time % period) / period
    clk = np.where(phase >= 0.5, 1.2, 0.0)
    # BS changes just after each rising edge at n + 0.5 periods
    index = np.clip(np.floor(time / period - 0.5).astype(int), 0, cycles - 1)
    bs = 1.2 * np.asarray(bits)[index]
    bsvalid = np.where(index >= valid_from, 1.2, 0.0)
    o = 0.55 + cm_offset + 0.1 * np.sin(2 * np.pi * time / period)
    columns = {"time": time, "v(clk)": clk, "v(bs)": bs, "bsvalid": bsvalid,
               "o1p": o, "o1n": 1.1 + 2 * cm_offset - o, "o2p": o, "o2n": 1.1 + 2 * cm_offset - o,
               "v(vdda)": np.full_like(time, 1.2), "idda": np.full_like(time, 0.5e-3),
               "v(vddd)": np.full_like(time, 1.2), "iddd": np.full_like(time, 0.1e-3)}
    with open(os.path.join(folder, "loop.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write("vddd 1.2\nvcm 0.55\ntarget 0.5\ncycles 16\npreroll 0\n")


def test_bench_loop_known_answer(tmp_path, capsys):
    # valid from cycle 5: the window holds bits 5 to 20, thirteen ones and three
    # zeros, so 0.625; a window one cycle late would read 0.5
    bits = [0] * 5 + [1] + [1, 1, 1, 0] * 4 + [0] * 6
    write_loop_case(str(tmp_path), bits, 5)
    assert measure.main(["loop", "--folder", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    figures = dict(line.split(" = ") for line in out.strip().splitlines())
    assert float(figures["bit_mean"]) == pytest.approx(0.625, abs=1e-6)
    assert float(figures["avg_error"]) == pytest.approx(0.125, abs=1e-6)
    assert float(figures["power_mw"]) == pytest.approx(0.72, rel=1e-3)
    assert abs(float(figures["cm_start_mv"])) < 0.5


def test_bench_loop_common_mode_gate(tmp_path):
    bits = [0] * 6 + [1, 1, 1, 0] * 4 + [0] * 6
    write_loop_case(str(tmp_path), bits, 5, cm_offset=0.02)
    assert measure.main(["loop", "--folder", str(tmp_path)]) == 1


def write_step_case(folder, mode, step_cycle, hold, alternate=1.5e-3):
    """Common-mode step case: integrator n stays 50 mV off for hold[n] cycles
    after the first edge past the step, and every cycle alternates by
    +-alternate, as the DACs make it do."""
    period = 78.125e-9 if mode == "fast" else 312.5e-9
    step = period / 50
    time = np.arange(0, (step_cycle + 40) * period, step)
    cycle = np.floor(time / period - 0.5).astype(int)
    clk = np.where((time / period) % 1.0 >= 0.5, 1.2, 0.0)
    step_time = (step_cycle + 0.8) * period
    first = step_cycle + 1
    columns = {"time": time, "v(clk)": clk}
    for stage, cycles in zip("12", hold):
        off = np.where((time >= step_time) & (cycle < first + cycles), 0.05, 0.0)
        common = 0.55 + off + alternate * (-1.0) ** cycle
        columns[f"v(o{stage}p)"] = common + 0.1
        columns[f"v(o{stage}n)"] = common - 0.1
    with open(os.path.join(folder, f"step_{mode}.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return step_time


def run_step_case(folder, fast, slow, capsys):
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write("tolerance 1e-3\n")
        handle.write(f"step_fast {write_step_case(folder, 'fast', 10, fast):.9e}\n")
        handle.write(f"step_slow {write_step_case(folder, 'slow', 10, slow):.9e}\n")
    assert measure.main(["cmfb_step", "--folder", folder]) == 0
    out = capsys.readouterr().out
    return {key: float(value) for key, value in
            (line.split(" = ") for line in out.strip().splitlines())}


def test_cmfb_step_known_answer(tmp_path, capsys):
    # the alternation is larger than the tolerance, so only pair averages settle
    figures = run_step_case(str(tmp_path), (10, 6), (4, 14), capsys)
    assert figures["settle_int1_fast_cycles"] == 10
    assert figures["settle_int2_fast_cycles"] == 6
    assert figures["settle_int2_slow_cycles"] == 14
    assert figures["settle_cycles"] == 14


def test_cmfb_step_worst_in_both_orders(tmp_path, capsys):
    figures = run_step_case(str(tmp_path), (4, 16), (8, 2), capsys)
    assert figures["settle_cycles"] == 16
    figures = run_step_case(str(tmp_path), (8, 2), (4, 16), capsys)
    assert figures["settle_cycles"] == 16


def test_cmfb_step_missing_file_fails(tmp_path):
    with open(tmp_path / "params.txt", "w") as handle:
        handle.write("tolerance 1e-3\nstep_fast 1e-6\nstep_slow 1e-6\n")
    assert measure.main(["cmfb_step", "--folder", str(tmp_path)]) == 1
