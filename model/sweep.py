#!/usr/bin/env python3
# ==============================================================================
# sweep.py                      Model sweeps over RC, temperature and jitter
# ==============================================================================

import argparse
import json
import math
import os
import sys

for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench  # noqa: E402
import loop  # noqa: E402
import spectrum  # noqa: E402

# ------------------------------------------------------------------------------
# Sweep points
# ------------------------------------------------------------------------------
# rsil spreads from 6.02 to 7.98 ohm/sq about 7, cap_cmim by 10%, and rsil
# rises by 3100 ppm/K; rho is RC/Ts against nominal at 27 C.
RHOS = (0.61, 0.79, 1.0, 1.05, 1.1, 1.3, 1.63)
TONES = {"fB/5": 10e3, "fB/3": 50e3 / 3, "fB/2": 25e3}
PASSIVES = {"typical": 1.0, "bcs": 6.02 / 7.0 * 0.9, "wcs": 7.98 / 7.0 * 1.1}
TEMPERATURES = (-40, 0, 27, 45, 85, 125)
RSIL_TC = 3100e-6
AMPLITUDES_DBFS = (-80, -70, -60, -50, -40, -30, -20, -12, -9, -6, -4, -3, -2, -1)
JITTERS = (1e-5, 3e-5, 1e-4, 2e-4, 3e-4, 5e-4, 1e-3, 2e-3, 3e-3, 5e-3, 1e-2)
RECORDS = 2
SLOW_CLOCK = 3.2e6


def rho_at(passives, temperature):
    return PASSIVES[passives] * (1 + RSIL_TC * (temperature - 27))


def at_rho(params, rho):
    """Rates set for RC/Ts = rho against the nominal a1 of 0.2."""
    return loop.scale_rc(params, rho * params["a1"] / 0.2)


def peaks(params, noise, tone, cycles=16384):
    """Largest integrator output a side about VCM (V), unclipped, at -6 dBFS."""
    noise_samples = bench.make_noise(noise, cycles, bench.SEED)
    _, trace, names = loop.simulate(params, cycles, amplitude=bench.AMPLITUDE, frequency=tone / cycles,
                                    noise=noise_samples, record=True)
    side = bench.blocks.FULL_SCALE / 2
    return {stage: float(np.max(np.abs(trace[:, names.index(f"w{stage}")])) * side) for stage in (1, 2)}


def sndr(params, noise, frequency, amplitude=bench.AMPLITUDE, jitter=0.0):
    tone = spectrum.tone_bin(frequency, bench.blocks.FAST_CLOCK, bench.LENGTH)
    return bench.records_sndr(params, noise, jitter, tone=tone, amplitude=amplitude, records=RECORDS,
                              clip=bench.clip_level())


def crossing(xs, ys, level):
    """First x at which y falls through level, by log-linear interpolation."""
    for k in range(len(xs) - 1):
        if ys[k] >= level > ys[k + 1]:
            fraction = (ys[k] - level) / (ys[k] - ys[k + 1])
            return math.exp(math.log(xs[k]) + fraction * (math.log(xs[k + 1]) - math.log(xs[k])))
    return None


# ------------------------------------------------------------------------------
# Sweeps
# ------------------------------------------------------------------------------

def sweep(params, noise, slow_ugbw):
    data = {"rho": [], "temperature": [], "amplitude": [], "jitter": {"fast": [], "slow": []}}
    for rho in RHOS:
        point = {"rho": rho, **{name: sndr(at_rho(params, rho), noise, f) for name, f in TONES.items()}}
        point["peaks_v"] = peaks(at_rho(params, rho), noise, spectrum.tone_bin(TONES["fB/5"], bench.blocks.FAST_CLOCK, 16384))
        data["rho"].append(point)
        print(f"rho {rho}: " + ", ".join(f"{name} {point[name]:.2f} dB" for name in TONES), flush=True)
    for passives in PASSIVES:
        for temperature in TEMPERATURES:
            rho = rho_at(passives, temperature)
            point = {"passives": passives, "temp": temperature, "rho": rho,
                     **{name: sndr(at_rho(params, rho), noise, f) for name, f in TONES.items()}}
            data["temperature"].append(point)
            print(f"{passives} {temperature} C (rho {rho:.3f}): {point['fB/5']:.2f} dB", flush=True)
    nominal = at_rho(params, 1.0)
    for level in AMPLITUDES_DBFS:
        data["amplitude"].append({"dbfs": level, "sndr": sndr(nominal, noise, TONES["fB/5"], amplitude=10 ** (level / 20))})
    slow = dict(nominal, omega1=2 * math.pi * slow_ugbw[0] / SLOW_CLOCK, omega2=2 * math.pi * slow_ugbw[1] / SLOW_CLOCK)
    for speed, values in (("fast", nominal), ("slow", slow)):
        for jitter in JITTERS:
            data["jitter"][speed].append({"sigma": jitter, "sndr": sndr(values, noise, TONES["fB/5"], jitter=jitter)})
    for speed in ("fast", "slow"):
        xs = [p["sigma"] for p in data["jitter"][speed]]
        ys = [p["sndr"] for p in data["jitter"][speed]]
        data[f"jitter_{speed}_76"] = crossing(xs, ys, 76.0)
        data[f"jitter_{speed}_63"] = crossing(xs, ys, 63.0)

    # Output spectrum at -6 dBFS, fB/5, the corner's own parameters
    tone = bench.sine_bin()
    cycles = bench.SETTLE + bench.LENGTH
    bits = loop.simulate(params, cycles, amplitude=bench.AMPLITUDE, frequency=tone / bench.LENGTH,
                         noise=bench.make_noise(noise, cycles, bench.SEED), clip=bench.clip_level())[bench.SETTLE:]
    power = spectrum.power_spectrum(bits)
    window = spectrum.window(bench.LENGTH)
    # dBFS: a full-scale sine reads 0
    scale = (np.sum(window) / 2) ** 2
    data["spectrum"] = {"bins": power.size, "dbfs": [float(v) for v in 10 * np.log10(power / scale + 1e-30)]}
    data["spectrum_sndr"] = spectrum.sndr(bits, tone, bench.band_bins())
    return data


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def table(data, source):
    lines = [".. Generated by model/sweep.py; do not edit.", "",
             "Model sweeps", "============", "",
             f"Every figure below comes from the discrete-time model with the block figures of {source}, "
             f"{RECORDS} records of {bench.LENGTH} samples a point, a tone at -6 dBFS and the corner's "
             "input-referred noise. Only the RC products move with rho; the transistor figures stay those of "
             "that run.", "",
             "1 SNDR against rho", "------------------", "",
             "The table gives SNDR (dB) at each tone and the largest integrator output a side about VCM "
             "(V, unclipped, tone at fB/5).", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - rho", "     - fB/5", "     - fB/3", "     - fB/2", "     - integrator1 (V)", "     - integrator2 (V)"]
    for point in data["rho"]:
        lines += [f"   * - {point['rho']:.2f}"] + [f"     - {point[name]:.1f}" for name in TONES] + \
                 [f"     - {point['peaks_v'][1]:.3f}", f"     - {point['peaks_v'][2]:.3f}"]
    lines += ["", "2 SNDR against temperature", "--------------------------", "",
              "The table gives SNDR (dB) at fB/5, fB/3 and fB/2 for each set of passives.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - passives", "     - temperature (C)", "     - rho", "     - fB/5", "     - fB/3", "     - fB/2"]
    for point in data["temperature"]:
        lines += [f"   * - {point['passives']}", f"     - {point['temp']}", f"     - {point['rho']:.3f}"] + \
                 [f"     - {point[name]:.1f}" for name in TONES]
    lines += ["", "3 Clock jitter", "--------------", "",
              "The table gives SNDR (dB) at fB/5 against the standard deviation of every DAC edge, in clock "
              "periods. The slow range takes the integrator bandwidths of the slow range and the noise of the "
              "fast range in full-scale units.", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - sigma/Ts", "     - 12.8 MHz", "     - 3.2 MHz"]
    for fast, slow in zip(data["jitter"]["fast"], data["jitter"]["slow"]):
        lines += [f"   * - {fast['sigma']:.0e}", f"     - {fast['sndr']:.1f}", f"     - {slow['sndr']:.1f}"]
    lines += [""]
    for speed, clock in (("fast", bench.blocks.FAST_CLOCK), ("slow", SLOW_CLOCK)):
        for level in (76, 63):
            value = data[f"jitter_{speed}_{level}"]
            text = "not reached in the sweep" if value is None else f"{value:.2e} Ts ({value / clock * 1e12:.0f} ps rms)"
            lines.append(f"- {speed} range, {level} dB: {text}")
    lines += ["", "4 SNDR against input level", "--------------------------", "",
              "The table gives SNDR (dB) at fB/5 against the tone's level.", "",
              ".. list-table::", "   :header-rows: 1", "", "   * - dBFS", "     - SNDR"]
    for point in data["amplitude"]:
        lines += [f"   * - {point['dbfs']}", f"     - {point['sndr']:.1f}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="sweeps of the discrete-time model")
    parser.add_argument("--parameters", required=True, help="parameters.json of a model run")
    parser.add_argument("--source", default="the model run at tt", help="run that made the parameters")
    parser.add_argument("--slow-ugbw", type=float, nargs=2, default=None, metavar="HZ",
                        help="unity-gain frequencies of integrator1 and integrator2 in the slow range")
    parser.add_argument("--table", required=True)
    parser.add_argument("--data", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.parameters) as handle:
            saved = json.load(handle)
        params, noise = saved["params"], saved["noise"]
        loop.check(params)
        if args.slow_ugbw is None:
            raise ValueError("the slow range's unity-gain frequencies are needed for its jitter curve")
        data = sweep(params, noise, args.slow_ugbw)
    except (OSError, KeyError, ValueError) as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.data)), exist_ok=True)
    data["source"] = args.source
    with open(args.data, "w") as handle:
        json.dump(data, handle)
    with open(args.table, "w") as handle:
        handle.write(table(data, args.source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
