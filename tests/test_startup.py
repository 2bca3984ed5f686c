# ==============================================================================
# test_startup.py               Known-answer tests of the start-up figures
# ==============================================================================

import os
import shutil

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIODS = {"fast": 78.125e-9, "slow": 312.5e-9}
STOP = 14e-6
VCM = 0.55


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def write_run(folder, mode, cm_steps, bias_step, pin, supply, current, reference, drop=()):
    """One start-up run: each integrator's common mode sits 100 mV high until
    its step time, VBN sits at 0.2 V until bias_step, and the pin figures are
    constant."""
    period = PERIODS[mode]
    time = np.arange(0, STOP, period / 40)
    clock = np.where((time / period) % 1.0 >= 0.5, 1.2, 0.0)
    columns = {"time": time, "v(clk)": clock}
    for stage, step in zip("12", cm_steps):
        common = VCM + np.where(time < step, 0.1, 0.0)
        columns[f"o{stage}p"] = common + 0.05
        columns[f"o{stage}n"] = common - 0.05
    columns["vbn"] = np.where(time < bias_step, 0.2, 0.36)
    columns["v(vdda)"] = np.full_like(time, supply)
    columns["pin"] = np.full_like(time, pin)
    columns["ipin"] = np.full_like(time, current)
    columns["imb0"] = np.full_like(time, reference)
    for name in drop:
        del columns[name]
    with open(os.path.join(folder, f"startup_{mode}.dat"), "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def write_params(folder):
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write(f"vcm {VCM}\ncm_tolerance 0.010\nbias_tolerance 0.01\nramp_start 0\nibias 10e-6\n")


def last_edge_before(mode, moment):
    """Last rising clock edge before moment; edges lie at (n + 0.5) periods."""
    period = PERIODS[mode]
    return (np.floor(moment / period - 0.5) + 0.5) * period


def figures(folder, capsys):
    assert measure.main(["startup", "--folder", folder]) == 0
    out = capsys.readouterr().out
    return {key: float(value) for key, value in (line.split(" = ") for line in out.strip().splitlines())}


def standard_case(folder, fast_cm=(5.2e-6, 3.0e-6), slow_cm=(4.0e-6, 5.8e-6)):
    write_params(folder)
    write_run(folder, "fast", fast_cm, 2.0e-6, 0.43, 1.08, 10.2e-6, 10.2e-6 * 0.999)
    write_run(folder, "slow", slow_cm, 2.5e-6, 0.36, 1.08, 10.2e-6, 10.2e-6 * 0.25)


# ------------------------------------------------------------------------------
# Ready time
# ------------------------------------------------------------------------------

def test_ready_known_answer(tmp_path, capsys):
    standard_case(str(tmp_path))
    result = figures(str(tmp_path), capsys)
    # Integrator 1 sets the fast run and integrator 2 the slow one. Each step
    # lies less than a tenth of a period after an edge, so the cycle that holds
    # it is the first within tolerance. Edges are read from samples 1/40 of a
    # period apart, and a cycle early or late would move the figure by a period.
    fast = last_edge_before("fast", 5.2e-6) * 1e6
    slow = last_edge_before("slow", 5.8e-6) * 1e6
    assert result["ready_fast_us"] == pytest.approx(fast, abs=PERIODS["fast"] / 40 * 1e6)
    assert result["ready_slow_us"] == pytest.approx(slow, abs=PERIODS["slow"] / 40 * 1e6)
    assert result["ready_us"] == pytest.approx(result["ready_slow_us"])


def test_ready_bias_sets_the_figure(tmp_path, capsys):
    write_params(str(tmp_path))
    write_run(str(tmp_path), "fast", (1.0e-6, 1.0e-6), 7.0e-6, 0.43, 1.08, 10e-6, 10e-6)
    write_run(str(tmp_path), "slow", (1.0e-6, 1.0e-6), 3.0e-6, 0.36, 1.08, 10e-6, 2.5e-6)
    result = figures(str(tmp_path), capsys)
    assert result["ready_fast_us"] == pytest.approx(7.0, abs=0.01)
    assert result["ready_us"] == pytest.approx(7.0, abs=0.01)


def test_ready_worst_in_both_orders(tmp_path, capsys):
    standard_case(str(tmp_path), fast_cm=(8.1e-6, 1.0e-6), slow_cm=(3.0e-6, 3.0e-6))
    early_slow = figures(str(tmp_path), capsys)
    assert early_slow["ready_us"] == pytest.approx(early_slow["ready_fast_us"])
    assert early_slow["ready_us"] > 8.0

    standard_case(str(tmp_path), fast_cm=(3.0e-6, 1.0e-6), slow_cm=(1.0e-6, 8.1e-6))
    early_fast = figures(str(tmp_path), capsys)
    assert early_fast["ready_us"] == pytest.approx(early_fast["ready_slow_us"])
    assert early_fast["ready_us"] > 8.0


def test_common_mode_not_settled_fails(tmp_path):
    standard_case(str(tmp_path), fast_cm=(5.2e-6, 20e-6))
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Pin compliance and MB0 current
# ------------------------------------------------------------------------------

def test_pin_figures_known_answer(tmp_path, capsys):
    standard_case(str(tmp_path))
    result = figures(str(tmp_path), capsys)
    assert result["pin_fast_v"] == pytest.approx(0.43, abs=1e-4)
    assert result["headroom_fast_v"] == pytest.approx(0.65, abs=1e-4)
    assert result["ibias_fast_ua"] == pytest.approx(10.2, abs=1e-3)
    assert result["mb0_fast_ua"] == pytest.approx(10.1898, abs=1e-3)
    assert result["mb0_share_fast"] == pytest.approx(0.999, abs=1e-5)
    # a quarter of the pin current reaches MB0 in the slow range
    assert result["mb0_share_slow"] == pytest.approx(0.25, abs=1e-5)
    assert result["pin_v"] == pytest.approx(0.43, abs=1e-4)
    assert result["headroom_v"] == pytest.approx(0.65, abs=1e-4)


def test_pin_worst_in_both_orders(tmp_path, capsys):
    write_params(str(tmp_path))
    write_run(str(tmp_path), "fast", (1e-6, 1e-6), 1e-6, 0.30, 1.08, 10e-6, 10e-6)
    write_run(str(tmp_path), "slow", (1e-6, 1e-6), 1e-6, 0.50, 1.08, 10e-6, 2.5e-6)
    result = figures(str(tmp_path), capsys)
    assert result["pin_v"] == pytest.approx(0.50, abs=1e-4)
    assert result["headroom_v"] == pytest.approx(0.58, abs=1e-4)

    write_run(str(tmp_path), "fast", (1e-6, 1e-6), 1e-6, 0.50, 1.08, 10e-6, 10e-6)
    write_run(str(tmp_path), "slow", (1e-6, 1e-6), 1e-6, 0.30, 1.08, 10e-6, 2.5e-6)
    result = figures(str(tmp_path), capsys)
    assert result["pin_v"] == pytest.approx(0.50, abs=1e-4)
    assert result["headroom_v"] == pytest.approx(0.58, abs=1e-4)


@pytest.mark.parametrize("current", [-10e-6, 5e-6, 20e-6])
def test_pin_current_off_nominal_fails(tmp_path, current):
    # a reversed current probe or a source at half or twice its current
    standard_case(str(tmp_path))
    write_run(str(tmp_path), "fast", (1e-6, 1e-6), 1e-6, 0.43, 1.08, current, 10e-6)
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    standard_case(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "startup_slow.dat"))
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1


def test_missing_column_fails(tmp_path):
    standard_case(str(tmp_path))
    write_run(str(tmp_path), "slow", (1e-6, 1e-6), 1e-6, 0.36, 1.08, 10e-6, 2.5e-6, drop=("imb0",))
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1


def test_garbled_run_fails(tmp_path):
    standard_case(str(tmp_path))
    shutil.copy(os.path.join(CASES, "garbled.dat"), os.path.join(str(tmp_path), "startup_fast.dat"))
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1


def test_missing_parameter_fails(tmp_path):
    standard_case(str(tmp_path))
    with open(os.path.join(str(tmp_path), "params.txt"), "w") as handle:
        handle.write(f"vcm {VCM}\ncm_tolerance 0.010\nbias_tolerance 0.01\nramp_start 0\n")
    assert measure.main(["startup", "--folder", str(tmp_path)]) == 1
