# ==============================================================================
# test_loop.py                  Known-answer tests of the loop checks
# ==============================================================================

import os

import numpy as np
import pytest

import measure
from measure import MeasureError

PERIOD = 78.125e-9
STEP = 0.1e-9
VCM = 0.55


# ------------------------------------------------------------------------------
# Synthetic loop run
# ------------------------------------------------------------------------------

def dac_toggles(first, last, delay=0.4e-9):
    """One DAC edge just after every falling clock edge from cycle first to last."""
    return [n * PERIOD + delay for n in range(first, last)]


def write_case(folder, toggles=None, glitches=(), reset_release=5, cycles=8, total=18,
               reset_levels=(0.012, -0.007), peaks=None, columns_out=()):
    """Loop run with the clock high from (n + 0.5) T to (n + 1) T, the reset
    ending on the rising edge of cycle reset_release and bs_valid one cycle
    later. toggles flip bit and bitb together; glitches flip bit alone."""
    time = np.arange(0, total * PERIOD, STEP)
    phase = (time / PERIOD) % 1.0
    clk = np.where(phase >= 0.5, 1.2, 0.0)
    release = (reset_release + 0.5) * PERIOD
    intrst = np.where(time < release + 0.3e-9, 1.2, 0.0)
    # the supplies ramp over the first two cycles
    intrst[time < 2 * PERIOD] = 1.2 * time[time < 2 * PERIOD] / (2 * PERIOD)
    bsvalid = np.where(time > release + PERIOD + 0.2e-9, 1.2, 0.0)
    bs = np.where((time / PERIOD).astype(int) % 4 == 0, 0.0, 1.2) * (bsvalid > 0)

    if toggles is None:
        toggles = dac_toggles(reset_release + 1, total)
    level = np.zeros_like(time)
    for at in toggles:
        level = np.where(time >= at, 1 - level, level)
    bit = 1.2 * level
    for at in glitches:
        bit = np.where(time >= at, 1.2 - bit, bit)
    bitb = 1.2 - 1.2 * level

    # integrator outputs: 50 mV in the cycle before the last reset cycle, the
    # given levels in the last one until the switches open, then free
    differential = {"1": np.zeros_like(time), "2": np.zeros_like(time)}
    for stage, last in zip("12", reset_levels):
        d = differential[stage]
        d[(time >= release - 2 * PERIOD) & (time < release - PERIOD)] = 0.05
        d[(time >= release - PERIOD) & (time <= release + 0.3e-9)] = last
        free = time > release + 0.3e-9
        d[free] = 0.1 * np.sin(2 * np.pi * (time[free] - release) / (8 * PERIOD))
    sides = {}
    for stage in "12":
        sides[f"o{stage}p"] = VCM + 0.5 * differential[stage]
        sides[f"o{stage}n"] = VCM - 0.5 * differential[stage]
    for name, at, value in (peaks or ()):
        sides[name] = np.where(np.abs(time - at) < 1e-9, VCM + value, sides[name])

    columns = {"time": time, "v(clk)": clk, "v(bs)": bs, "bsvalid": bsvalid, "intrst": intrst,
               "bit": bit, "bitb": bitb, **sides,
               "v(vdda)": np.full_like(time, 1.2), "idda": np.full_like(time, 0.5e-3),
               "v(vddd)": np.full_like(time, 1.2), "iddd": np.full_like(time, 0.1e-3)}
    for name in columns_out:
        del columns[name]
    with open(os.path.join(folder, "loop.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write(f"vddd 1.2\nvcm {VCM}\ntarget 0.5\ncycles {cycles}\npreroll 0\n"
                     f"supply_ramp {2 * PERIOD:.6e}\n")
    return release


def run_checks(folder, capsys):
    assert measure.main(["loop_checks", "--folder", folder]) == 0
    out = capsys.readouterr().out
    return {key: float(value) for key, value in
            (line.split(" = ") for line in out.strip().splitlines())}


# ------------------------------------------------------------------------------
# DAC edges
# ------------------------------------------------------------------------------

def test_edges_outside_known_answer():
    falls = np.arange(1, 10) * PERIOD
    inside = falls[:4] + 0.5e-9
    assert measure.edges_outside(inside, falls, 3e-9) == 0
    # an edge just after a rising clock edge, as a retiming race puts it
    race = np.array([4.5 * PERIOD + 0.6e-9])
    assert measure.edges_outside(np.concatenate((inside, race)), falls, 3e-9) == 1
    # late by 3.5 ns, and before the first falling edge
    assert measure.edges_outside(np.array([falls[2] + 3.5e-9, 0.2 * PERIOD]), falls, 3e-9) == 2
    with pytest.raises(MeasureError):
        measure.edges_outside(inside, np.array([]), 3e-9)


def test_crossings_count_both_directions():
    time = np.linspace(0, 10e-9, 1001)
    wave = np.where((time > 2e-9) & (time < 6e-9), 1.2, 0.0)
    found = measure.crossings(time, wave, 0.6)
    assert len(found) == 2
    assert found[0] == pytest.approx(2e-9, abs=0.02e-9)
    assert found[1] == pytest.approx(6e-9, abs=0.02e-9)
    assert len(measure.falling_crossings(time, wave, 0.6)) == 1


def test_clean_run_has_no_edge_outside(tmp_path, capsys):
    write_case(str(tmp_path))
    figures = run_checks(str(tmp_path), capsys)
    # twelve toggles, each on bit and bitb
    assert figures["dac_edges"] == 24
    assert figures["dac_edges_outside"] == 0


def test_retiming_race_is_counted(tmp_path, capsys):
    # one decision passed at the rising edge of cycle 10 instead of the falling
    # edge that follows it: both nets switch 38 ns early
    toggles = dac_toggles(6, 18)
    toggles[5] = 10.5 * PERIOD + 0.6e-9
    write_case(str(tmp_path), toggles=toggles)
    figures = run_checks(str(tmp_path), capsys)
    assert figures["dac_edges"] == 24
    assert figures["dac_edges_outside"] == 2


def test_wrong_latch_state_is_counted(tmp_path, capsys):
    # bit alone flips in the middle of a low phase and back at the next edge
    write_case(str(tmp_path), glitches=(12 * PERIOD + 20e-9, 13 * PERIOD + 0.5e-9))
    figures = run_checks(str(tmp_path), capsys)
    assert figures["dac_edges"] == 26
    assert figures["dac_edges_outside"] == 1


# ------------------------------------------------------------------------------
# Reset and peaks
# ------------------------------------------------------------------------------

def test_reset_reads_the_last_cycle(tmp_path, capsys):
    # 50 mV one cycle earlier and 0.1 V after the release are both outside it
    release = write_case(str(tmp_path), reset_levels=(0.012, -0.007))
    figures = run_checks(str(tmp_path), capsys)
    assert figures["reset_int1_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["reset_int2_mv"] == pytest.approx(7.0, abs=0.01)
    assert figures["reset_mv"] == pytest.approx(12.0, abs=0.01)
    assert figures["release_us"] == pytest.approx(release * 1e6, abs=1e-4)

    write_case(str(tmp_path), reset_levels=(0.004, -0.016))
    figures = run_checks(str(tmp_path), capsys)
    assert figures["reset_mv"] == pytest.approx(16.0, abs=0.01)


def test_peaks_known_answer_in_both_orders(tmp_path, capsys):
    # the window runs from the rising edge of cycle 6 to that of cycle 14
    spikes = [("o1p", 8 * PERIOD, 0.2), ("o1n", 9 * PERIOD, -0.25),
              ("o2p", 10 * PERIOD, 0.3), ("o2n", 11 * PERIOD, -0.1),
              ("o2p", 6.2 * PERIOD, 0.5), ("o1n", 15 * PERIOD, -0.6)]
    write_case(str(tmp_path), peaks=spikes)
    figures = run_checks(str(tmp_path), capsys)
    assert figures["peak_int1_v"] == pytest.approx(0.25, abs=1e-4)
    assert figures["peak_int2_v"] == pytest.approx(0.3, abs=1e-4)
    assert figures["peak_v"] == pytest.approx(0.3, abs=1e-4)

    swapped = [("o1n", 8 * PERIOD, -0.2), ("o1p", 9 * PERIOD, 0.25),
               ("o2n", 10 * PERIOD, -0.3), ("o2p", 11 * PERIOD, 0.1)]
    write_case(str(tmp_path), peaks=swapped)
    figures = run_checks(str(tmp_path), capsys)
    assert figures["peak_int1_v"] == pytest.approx(0.25, abs=1e-4)
    assert figures["peak_int2_v"] == pytest.approx(0.3, abs=1e-4)

    # the first integrator now swings furthest
    write_case(str(tmp_path), peaks=[("o1p", 8 * PERIOD, 0.28), ("o2n", 10 * PERIOD, -0.12)])
    figures = run_checks(str(tmp_path), capsys)
    assert figures["peak_v"] == pytest.approx(0.28, abs=1e-4)


# ------------------------------------------------------------------------------
# Inputs that cannot give a figure
# ------------------------------------------------------------------------------

def test_missing_vector_fails(tmp_path):
    write_case(str(tmp_path), columns_out=("bitb",))
    assert measure.main(["loop_checks", "--folder", str(tmp_path)]) == 1
    write_case(str(tmp_path), columns_out=("intrst",))
    assert measure.main(["loop_checks", "--folder", str(tmp_path)]) == 1


def test_missing_or_garbled_files_fail(tmp_path):
    assert measure.main(["loop_checks", "--folder", str(tmp_path)]) == 1
    write_case(str(tmp_path))
    with open(tmp_path / "params.txt", "w") as handle:
        handle.write("vddd 1.2\nvcm 0.55\ncycles 8\n")
    assert measure.main(["loop_checks", "--folder", str(tmp_path)]) == 1


def test_reset_that_never_ends_fails(tmp_path):
    write_case(str(tmp_path), reset_release=40)
    assert measure.main(["loop_checks", "--folder", str(tmp_path)]) == 1


def test_static_dac_fails(tmp_path):
    write_case(str(tmp_path), toggles=[])
    assert measure.main(["loop_checks", "--folder", str(tmp_path)]) == 1
