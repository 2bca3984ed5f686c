# ==============================================================================
# test_ota_alone.py             Known-answer tests of the OTA-alone bench
# ==============================================================================

import math
import os
import shutil

import numpy as np
import pytest

import ota_alone
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIODS = {"fast": 78.125e-9, "slow": 312.5e-9}
VCM = 0.55


# ------------------------------------------------------------------------------
# Synthetic runs
# ------------------------------------------------------------------------------

def held_run(period, gains, levels=(0.0, -0.66, 0.66), sign=1, cm=0.0, offset=0.4e-3, tail=0.0):
    """Waveforms of three holds, ten periods each, in the order of the deck.
    gains holds the gain below and above mid-scale. The outputs carry a
    clocked ripple, common and differential, and a common-mode shift that
    grows with the swing. The summing nodes follow the output divided by the
    gain, plus an offset and a settling tail of time constant tail."""
    step = period / 100
    time = np.arange(0, 30.5 * period, step)
    # A level steps just after the end of its hold, as in the deck
    hold = np.clip(((time - 0.01 * period) // (10 * period)).astype(int), 0, 2)
    output = np.asarray(levels)[hold]
    gain = np.where(output < 0, gains[0], gains[1])
    phase = 2 * np.pi * time / period
    ripple = 2e-3 * np.sin(phase) + 1e-3 * np.sin(2 * phase + 0.3)
    error = sign * output / gain + offset + 0.2e-3 * np.sin(phase + 1.1)
    if tail:
        start = np.where(hold > 0, hold * 10 * period, 0.0)
        error = error + 0.2e-3 * np.sign(output) * np.exp(-(time - start) / tail)
    shift = 0.03 * output ** 2
    waves = {
        "time": time,
        "v(clk)": 1.2 * (np.sin(phase) > 0),
        "v(outp)": VCM + cm + shift + output / 2 + ripple + 0.5e-3 * np.sin(phase),
        "v(outn)": VCM + cm + shift - output / 2 + ripple - 0.5e-3 * np.sin(phase),
        "v(sump)": VCM + error / 2,
        "v(sumn)": VCM - error / 2,
        "v(vcm)": np.full_like(time, VCM),
    }
    stops = [10 * period * (k + 1) for k in range(3)]
    return waves, stops


def write_run(folder, runs):
    with open(os.path.join(folder, "params.txt"), "w") as handle:
        handle.write(f"vcm {VCM}\nswing 0.31\n")
        for mode, (waves, stops) in runs.items():
            handle.write(f"clock_{mode} {PERIODS[mode]}\n")
            for k, stop in enumerate(stops):
                handle.write(f"hold{k}_{mode} {stop}\n")
            names = list(waves)
            with open(os.path.join(folder, f"hold_{mode}.dat"), "w") as data:
                data.write(" ".join(names) + "\n")
                for row in zip(*(waves[name] for name in names)):
                    data.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def figures(capsys):
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def run_both(tmp_path, fast, slow, **options):
    write_run(str(tmp_path), {"fast": held_run(PERIODS["fast"], fast, **options),
                              "slow": held_run(PERIODS["slow"], slow, **options)})
    return ota_alone.main(["--folder", str(tmp_path)])


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_gain_known_answer(tmp_path, capsys):
    assert run_both(tmp_path, (1000, 1000), (2000, 2000)) == 0
    printed = figures(capsys)
    assert printed["gain_fast_db"] == pytest.approx(60.0, abs=0.05)
    assert printed["gain_slow_db"] == pytest.approx(20 * math.log10(2000), abs=0.05)
    assert printed["gain_db"] == pytest.approx(60.0, abs=0.05)
    assert printed["held_low_fast_v"] == pytest.approx(-0.33, abs=1e-3)
    assert printed["held_high_slow_v"] == pytest.approx(0.33, abs=1e-3)
    assert printed["out_cm_fast_mv"] == pytest.approx(0.0, abs=0.05)
    assert printed["out_cm_held_slow_mv"] == pytest.approx(1e3 * 0.03 * 0.66 ** 2, abs=0.05)


def test_settled_tail_passes(tmp_path, capsys):
    assert run_both(tmp_path, (1000, 1000), (1000, 1000), tail=PERIODS["fast"]) == 0
    assert figures(capsys)["gain_db"] == pytest.approx(60.0, abs=0.05)


def test_gain_catches_factor_of_two(tmp_path, capsys):
    assert run_both(tmp_path, (500, 500), (500, 500)) == 0
    assert figures(capsys)["gain_db"] == pytest.approx(60.0 - 20 * math.log10(2), abs=0.05)


def test_lower_range_wins_in_both_orders(tmp_path, capsys):
    assert run_both(tmp_path, (3000, 3000), (1000, 1000)) == 0
    assert figures(capsys)["gain_db"] == pytest.approx(60.0, abs=0.05)
    assert run_both(tmp_path, (1000, 1000), (3000, 3000)) == 0
    assert figures(capsys)["gain_db"] == pytest.approx(60.0, abs=0.05)


def test_lower_secant_wins_in_both_orders(tmp_path, capsys):
    assert run_both(tmp_path, (1000, 4000), (4000, 4000)) == 0
    assert figures(capsys)["gain_fast_db"] == pytest.approx(60.0, abs=0.05)
    assert run_both(tmp_path, (4000, 1000), (4000, 4000)) == 0
    assert figures(capsys)["gain_fast_db"] == pytest.approx(60.0, abs=0.05)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_swapped_sign_fails(tmp_path):
    assert run_both(tmp_path, (1000, 1000), (1000, 1000), sign=-1) == 1


def test_common_mode_off_fails(tmp_path):
    assert run_both(tmp_path, (1000, 1000), (1000, 1000), cm=0.02) == 1


def test_unsettled_hold_fails(tmp_path):
    assert run_both(tmp_path, (1000, 1000), (1000, 1000), tail=5 * PERIODS["slow"]) == 1


def test_short_swing_fails(tmp_path):
    assert run_both(tmp_path, (1000, 1000), (1000, 1000), levels=(0.0, -0.5, 0.5)) == 1


def test_missing_file_fails(tmp_path):
    write_run(str(tmp_path), {"fast": held_run(PERIODS["fast"], (1000, 1000))})
    assert ota_alone.main(["--folder", str(tmp_path)]) == 1


def test_garbled_file_fails(tmp_path):
    assert run_both(tmp_path, (1000, 1000), (1000, 1000)) == 0
    shutil.copy(os.path.join(CASES, "garbled.dat"), os.path.join(str(tmp_path), "hold_slow.dat"))
    assert ota_alone.main(["--folder", str(tmp_path)]) == 1


def test_missing_hold_time_fails(tmp_path):
    assert run_both(tmp_path, (1000, 1000), (1000, 1000)) == 0
    path = os.path.join(str(tmp_path), "params.txt")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("hold2_slow")]
    with open(path, "w") as handle:
        handle.writelines(lines)
    assert ota_alone.main(["--folder", str(tmp_path)]) == 1


def test_range_gain_rejects_flat_levels():
    waves, stops = held_run(PERIODS["fast"], (1000, 1000), levels=(0.0, 0.0, 0.0))
    params = {"clock_fast": PERIODS["fast"], "swing": 0.31}
    params.update({f"hold{k}_fast": stop for k, stop in enumerate(stops)})
    with pytest.raises(MeasureError):
        ota_alone.range_gain(waves, params, "fast")
