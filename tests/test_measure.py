# ==============================================================================
# test_measure.py               Known-answer tests of the bench measurements
# ==============================================================================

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
# Worst case
# ------------------------------------------------------------------------------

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
