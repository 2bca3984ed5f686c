#!/usr/bin/env python3
# ==============================================================================
# ota_alone.py                  DC gain of the OTA alone from held levels
# ==============================================================================
"""Post-processing of benches/ota_alone.sp.

The deck holds the differential output at three levels in each range and
writes the waveforms with wrdata and the end of every hold into params.txt.
The first hold is at mid-scale. The gain across the swing is the lower
secant between neighbouring levels.
Any input that cannot be read or measured raises MeasureError, and the
command exits non-zero.
"""

import argparse
import math
import os
import sys

import numpy as np

from measure import (MeasureError, column, hold_means, read_params, read_wrdata,
                     secant_gains, window_mean, worst)

# The CMFB swaps its sampling capacitors every cycle, so an even number of
# cycles is averaged.
HOLDS = 3
HOLD_CYCLES = 4
CM_TOLERANCE = 0.010
SETTLED = 0.02


def range_gain(waves, params, mode):
    """Lowest secant gain (V/V) of one range, its held levels (V, a side),
    and the output common-mode error (V) at mid-scale and the largest one
    over the holds."""
    period = params[f"clock_{mode}"]
    stops = [params[f"hold{k}_{mode}"] for k in range(HOLDS)]
    time = column(waves, "time")
    output = column(waves, "outp") - column(waves, "outn")
    error = column(waves, "sump") - column(waves, "sumn")
    levels, errors = hold_means(time, output, error, stops, period, HOLD_CYCLES)

    # The CMFB must have settled by the end of the first hold. Away from
    # mid-scale the common mode moves with the stage-two current, which is
    # printed but not judged here.
    common = 0.5 * (column(waves, "outp") + column(waves, "outn")) - column(waves, "vcm")
    cm = [window_mean(time, common, stop - HOLD_CYCLES * period, stop) for stop in stops]
    if abs(cm[0]) > CM_TOLERANCE:
        raise MeasureError(f"output common mode {cm[0] * 1e3:.1f} mV from VCM at mid-scale ({mode})")

    # Each hold must have settled: its input error may drift over the
    # averaged cycles by a small part of the error step between levels.
    drift = 0.0
    for stop in stops:
        cycles = [window_mean(time, error, stop - (k + 1) * period, stop - k * period) for k in range(HOLD_CYCLES)]
        drift = max(drift, max(cycles) - min(cycles))

    order = np.argsort(levels)
    levels, errors = levels[order], errors[order]
    swing = params["swing"]
    if levels[0] > -2 * swing or levels[-1] < 2 * swing:
        raise MeasureError(f"held levels do not span +-{swing} V a side ({mode})")
    _, secants = secant_gains(levels, errors)
    if drift > SETTLED * np.min(np.abs(np.diff(errors))):
        raise MeasureError(f"a hold has not settled: its error drifts {drift * 1e6:.1f} uV ({mode})")
    return float(np.min(secants)), levels / 2, cm[0], max(cm, key=abs)


def bench_ota_alone(folder):
    params = read_params(os.path.join(folder, "params.txt"))
    gains = {}
    for mode in ("fast", "slow"):
        waves = read_wrdata(os.path.join(folder, f"hold_{mode}.dat"))
        gain, levels, cm_mid, cm_worst = range_gain(waves, params, mode)
        gains[mode] = 20 * math.log10(gain)
        print(f"gain_{mode}_db = {gains[mode]:.2f}")
        print(f"held_low_{mode}_v = {levels[0]:.4f}")
        print(f"held_high_{mode}_v = {levels[-1]:.4f}")
        print(f"out_cm_{mode}_mv = {cm_mid * 1e3:.3f}")
        print(f"out_cm_held_{mode}_mv = {cm_worst * 1e3:.3f}")
    print(f"gain_db = {worst(gains.values(), 'min'):.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="DC gain of the OTA alone from held levels")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        bench_ota_alone(args.folder)
    except (MeasureError, KeyError) as error:
        print(f"ota_alone: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
