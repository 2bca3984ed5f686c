# ==============================================================================
# test_retime_hold.py           Known-answer tests of the hold measurement
# ==============================================================================

import numpy as np
import pytest

import measure
from measure import MeasureError

PERIOD = 78.125e-9
STEP = 5e-12
VDD = 1.32


# ------------------------------------------------------------------------------
# Synthetic hold run
# ------------------------------------------------------------------------------

def write_case(folder, close_delay=40e-12, change_delay=200e-12, bit_delay=0.2e-9,
               skip_change=None, late_bit=None, cycles=8):
    """CK rises at (n + 0.5) T. The latch closes close_delay after each rising
    edge, its input flips change_delay after it, and bit follows bit_delay
    after the next falling edge."""
    time = np.arange(0, cycles * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    ck = np.where((phase >= 0.5), VDD, 0.0)
    clkb = VDD - np.where(((time - close_delay) / PERIOD) % 1.0 >= 0.5, VDD, 0.0)
    clkb[time < close_delay] = VDD

    q = np.zeros_like(time)
    bit = np.zeros_like(time)
    level, out = 0.0, 0.0
    for n in range(cycles):
        rise = (n + 0.5) * PERIOD
        if n != skip_change:
            level = VDD - level
        q[time >= rise + change_delay] = level
        fall = (n + 1) * PERIOD
        delay = 5e-9 if n == late_bit else bit_delay
        bit[time >= fall + delay] = level

    with open(folder / "hold.dat", "w") as handle:
        handle.write("time v(ck) v(q) v(bit) clkb xa xb\n")
        for row in zip(time, ck, q, bit, clkb, q, VDD - q):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    with open(folder / "params.txt", "w") as handle:
        handle.write(f"vddd {VDD}\nwindow_start {1.2 * PERIOD}\n")


def figures(capsys, folder):
    measure.bench_retime_hold(str(folder))
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_hold_margin_known_answer(tmp_path, capsys):
    write_case(tmp_path, close_delay=40e-12, change_delay=200e-12)
    result = figures(capsys, tmp_path)
    assert result["hold_margin_ps"] == pytest.approx(160, abs=2 * STEP * 1e12)
    assert result["bit_edges_outside"] == 0
    assert result["hold_cycles"] >= 4


def test_hold_race_reads_negative(tmp_path, capsys):
    write_case(tmp_path, close_delay=300e-12, change_delay=100e-12)
    assert figures(capsys, tmp_path)["hold_margin_ps"] == pytest.approx(-200, abs=2 * STEP * 1e12)


def test_late_bit_edge_is_counted(tmp_path, capsys):
    write_case(tmp_path, late_bit=4)
    assert figures(capsys, tmp_path)["bit_edges_outside"] == 1


def test_missing_decision_change_fails(tmp_path):
    write_case(tmp_path, skip_change=4)
    with pytest.raises(MeasureError):
        measure.bench_retime_hold(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.bench_retime_hold(str(tmp_path))


def test_margins_pick_the_smallest_in_either_order():
    rises = np.array([0.0, 10.0, 20.0])
    closes = np.array([1.0, 11.0, 21.0])
    assert measure.hold_margins(rises, closes, np.array([3.0, 12.0, 25.0])).min() == pytest.approx(1.0)
    assert measure.hold_margins(rises, closes, np.array([2.0, 15.0, 23.0])).min() == pytest.approx(1.0)
