#!/usr/bin/env python3
# ==============================================================================
# bench.py                      Model, reference and agreement benches
# ==============================================================================

import argparse
import math
import os
import sys
import time

# One thread, as for every simulation of the sign-off run
for _name in ("OMP_NUM_THREADS", "OPENBLAS_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import blocks  # noqa: E402
import loop  # noqa: E402
import spectrum  # noqa: E402
from blocks import BlockError, MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------------
# 65536 samples give 256 bins in the 50 kHz band. Eight records with their
# own noise and jitter seeds are averaged; two runs of four records whose
# first decision differed gave jittered figures 0.7 dB apart. The first 1024
# samples after the start are dropped.
LENGTH = 65536
SETTLE = 1024
RECORDS = 8
BAND = 50e3
TONE = 10e3
AMPLITUDE = 0.5
SIGMA_JITTER = 0.001
SEED = 1
# The SNDR counts noise from the edge of the window's DC lobe, four bins
LOBE_HZ = spectrum.LOBE_BINS * 12.8e6 / LENGTH


def sine_bin(frequency=TONE, length=LENGTH):
    return spectrum.tone_bin(frequency, blocks.FAST_CLOCK, length)


def band_bins(length=LENGTH):
    return int(BAND / blocks.FAST_CLOCK * length)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

def parameters(found):
    """Loop parameters in full-scale units from the block benches. Without
    the bandwidth and comparator benches (the agreement's set), the
    integrators have no lag and the comparator no offset."""
    passives = found["passives"]
    ron = 0.5 * (found["switch"]["ron_p_ohm"] + found["switch"]["ron_n_ohm"])
    params = loop.coefficients(passives["r_rin"], passives["r_rd1"], passives["c_c1"], passives["r_r12"],
                               passives["r_rd2"], passives["c_c2"], passives["c_c0"], ron, 1 / blocks.FAST_CLOCK)
    bandwidth = found.get("bandwidth")
    params.update({
        "alpha_rise": found["alpha"], "alpha_fall": found["alpha"],
        "gain1": found["gain"], "gain2": found["gain"],
        "omega1": 2 * math.pi * bandwidth["1"][0] / blocks.FAST_CLOCK if bandwidth else math.inf,
        "omega2": 2 * math.pi * bandwidth["2"][0] / blocks.FAST_CLOCK if bandwidth else math.inf,
        "offset1": found["offset"] / blocks.FULL_SCALE,
        "offset_comparator": found["quantizer"]["offset"] / blocks.FULL_SCALE if "quantizer" in found else 0.0,
    })
    return params, ron


def noise_spectrum(found):
    """The .noise input-referred density of integrator1 as a one-sided
    spectrum in full-scale units against frequency over the clock rate."""
    noise = found["noise"]
    return {"frequency": [float(f) / blocks.FAST_CLOCK for f in noise["frequency"]],
            "psd": [float((d / blocks.FULL_SCALE) ** 2 * blocks.FAST_CLOCK) for d in noise["density"]]}


def band_noise(noise, low, high):
    """rms of the density between two frequencies (Hz), in volts."""
    f = np.asarray(noise["frequency"]) * blocks.FAST_CLOCK
    psd = np.asarray(noise["psd"]) / blocks.FAST_CLOCK * blocks.FULL_SCALE ** 2
    grid = np.geomspace(low, high, 400)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(psd)))
    return math.sqrt(np.trapezoid(values, grid))


def make_noise(noise, cycles, seed):
    if noise is None:
        return None
    return loop.shaped_noise(noise["frequency"], noise["psd"], cycles, seed)


def print_parameters(found, params, ron, noise):
    passives = found["passives"]
    for key in ("r_rin", "r_rd1", "r_r12", "r_rd2"):
        print(f"{key}_kohm = {passives[key] / 1e3:.4f}")
    for key in ("c_c1", "c_c2", "c_c0"):
        print(f"{key}_pf = {passives[key] * 1e12:.4f}")
    print(f"rho = {passives['r_rin'] * passives['c_c1'] * blocks.FAST_CLOCK / 5:.4f}")
    print(f"ron_ohm = {ron:.2f}")
    print(f"ota_gain_db = {20 * math.log10(found['gain']):.2f}")
    print(f"ota1_offset_mv = {found['offset'] * 1e3:.4f}")
    print(f"ota_hold_drift_uv = {found['hold_drift'] * 1e6:.2f}")
    for stage in ("1", "2") if "bandwidth" in found else ():
        crossing, margin = found["bandwidth"][stage]
        print(f"ugbw_int{stage}_mhz = {crossing / 1e6:.2f}")
        print(f"pm_int{stage}_deg = {margin:.2f}")
    if "quantizer" in found:
        print(f"comparator_offset_mv = {found['quantizer']['offset'] * 1e3:.4f}")
        print(f"comparator_hysteresis_mv = {found['quantizer']['hysteresis'] * 1e3:.4f}")
    # The DAC edge as integrator1's output shows it, after the sampling edge
    print(f"alpha_eff = {params['alpha_rise']:.4f}")
    print(f"noise_uv = {found['noise']['inoise_total'] * 1e6:.3f}")
    print(f"noise_counted_uv = {band_noise(noise, LOBE_HZ, BAND) * 1e6:.3f}")
    for name in ("a1", "b1", "c2", "b2", "c0"):
        print(f"{name} = {params[name]:.5f}")
    cost = sum(part["cpu_s"] for part in found["cost"].values())
    print(f"block_cpu_s = {cost:.1f}")


# ------------------------------------------------------------------------------
# SNDR
# ------------------------------------------------------------------------------

def records_sndr(params, noise, sigma_jitter, tone=None, amplitude=AMPLITUDE, records=RECORDS,
                 length=LENGTH, seed=SEED, clip=None):
    """SNDR (dB) of the model over averaged records, each with its own noise
    and jitter seeds and a tone on an exact bin."""
    tone = sine_bin() if tone is None else tone
    rows = []
    for record in range(records):
        cycles = SETTLE + length
        jitter = loop.edge_jitter(sigma_jitter, cycles, seed + 1000 * record + 500)
        bits = loop.simulate(params, cycles, amplitude=amplitude, frequency=tone / length, phase=0.3 * record,
                             noise=make_noise(noise, cycles, seed + 1000 * record), jitter=jitter, clip=clip)
        rows.append(bits[SETTLE:])
    return spectrum.sndr(np.array(rows), tone, band_bins(length))


def clip_level():
    """The amplifier's swing a side about VCM, in full-scale units of the
    differential output."""
    return 2 * blocks.SWING / blocks.FULL_SCALE


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def folder():
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise BlockError("SIGNOFF_DIR is not set")
    return path


def save_parameters(path, params, noise):
    """Loop parameters of this corner, for the sweeps of the datasheet."""
    import json
    with open(path, "w") as handle:
        json.dump({"params": params, "noise": noise, "corner": os.environ.get("SIGNOFF_CORNER", "")},
                  handle, indent=1)


def bench_model():
    start = time.process_time()
    found = blocks.corner_parameters(folder())
    params, ron = parameters(found)
    noise = noise_spectrum(found)
    print_parameters(found, params, ron, noise)
    save_parameters(os.path.join(folder(), "parameters.json"), params, noise)
    ideal = records_sndr(params, noise, 0.0, clip=clip_level())
    jittered = records_sndr(params, noise, SIGMA_JITTER, clip=clip_level())
    print(f"sndr_db = {ideal:.2f}")
    print(f"sndr_jitter_db = {jittered:.2f}")
    print(f"model_python_cpu_s = {time.process_time() - start:.1f}")


def bench_agreement():
    """The transistor loop and the model at 0.5 FS DC from the same start."""
    start = time.process_time()
    work = folder()
    run = os.path.join(work, "loop_fast")
    deck = blocks.deck_text(os.path.join(blocks.ROOT, "benches", "loop_fast.sp"))
    found = blocks.corner_parameters(work, static=True, beside=lambda: blocks.ngspice(run, "loop_fast", deck, minutes=80))
    params, ron = parameters(found)
    print_parameters(found, params, ron, noise_spectrum(found))

    import behavioural_loop
    cost = blocks.statistics(found["beside"])
    print(f"loop_cpu_s = {cost['cpu_s']:.1f}")
    print(f"loop_points = {cost['points']:.0f}")
    print(f"loop_iterations = {cost['iterations']:.0f}")
    transistor = behavioural_loop.transistor_start(run, 256, 0)
    # Each lag state starts at its integrator's measured output
    state = np.array([transistor["state"][int(name[1]) - 1] / blocks.FULL_SCALE for name in loop.states(params)])
    bits = loop.simulate(params, 256, dc=transistor["target"], state=state, dac_start=transistor["y_static"],
                         clip=clip_level())
    model_average = float(np.mean(bits))
    transistor_average = float(np.mean(2 * transistor["bits"] - 1))
    print(f"transistor_average = {transistor_average:.6f}")
    print(f"model_average = {model_average:.6f}")
    print(f"model_error = {abs(model_average - transistor['target']):.6f}")
    print(f"bits_equal = {int(np.sum((bits > 0) == (transistor['bits'] > 0)))}")
    print(f"avg_gap = {abs(model_average - transistor_average):.6f}")
    print(f"agreement_python_cpu_s = {time.process_time() - start:.1f}")


# ------------------------------------------------------------------------------
# Model against the event-driven reference
# ------------------------------------------------------------------------------
# Both run the ideal loop with the same jitter sequence on every record, so
# the gap shows the model's first-order charge error, not the draw. Sixteen
# records of 65536 samples average 16 x 244 noise bins into each SNDR, which
# holds the scatter of either figure to about 0.1 dB and of the gap, with
# shared draws, to less.
REFERENCE_RECORDS = 16
REFERENCE_SIGMAS = {"1m": 0.001, "3m": 0.003}


def reference_parameters(params, dac_start=-1):
    if params["alpha_rise"] != params["alpha_fall"]:
        raise ValueError("the reference has one DAC delay for both senses")
    return {"a1": params["a1"], "b1": params["b1"], "c2": params["c2"], "b2": params["b2"], "c0": params["c0"],
            "alpha": params["alpha_rise"], "A1": params["gain1"], "A2": params["gain2"],
            "omega1": params["omega1"], "omega2": params["omega2"], "o1": params["offset1"],
            "oc": params["offset_comparator"], "v0": float(dac_start)}


def jittered_pair(params, sigma, records=REFERENCE_RECORDS, length=LENGTH, seed=SEED):
    """SNDR (dB) of the model and of the reference, same draws."""
    import reference
    tone = sine_bin()
    cycles = SETTLE + length
    phases = 0.3 * np.arange(records)
    delta = np.array([np.random.default_rng(seed + 1000 * record + 500).normal(0.0, sigma, cycles)
                      for record in range(records)])
    model_rows = [loop.simulate(params, cycles, amplitude=AMPLITUDE, frequency=tone / length, phase=phases[record],
                                jitter=delta[record])[SETTLE:] for record in range(records)]
    reference_rows = reference.simulate(reference_parameters(params), cycles, amplitude=AMPLITUDE,
                                        frequency=tone / length, phase=phases, delta=delta)[:, SETTLE:]
    band = band_bins(length)
    return spectrum.sndr(np.array(model_rows), tone, band), spectrum.sndr(reference_rows, tone, band)


def bench_reference():
    start = time.process_time()
    params = loop.IDEAL
    print(f"records = {REFERENCE_RECORDS}")
    for name, sigma in (("0", 0.0),) + tuple(REFERENCE_SIGMAS.items()):
        model_db, reference_db = jittered_pair(params, sigma)
        label = "ideal" if name == "0" else name
        print(f"sndr_model_{label}_db = {model_db:.2f}")
        print(f"sndr_reference_{label}_db = {reference_db:.2f}")
        print(f"gap_{label}_db = {abs(model_db - reference_db):.3f}")
    print(f"reference_cpu_s = {time.process_time() - start:.1f}")


COMMANDS = {"model": bench_model, "agreement": bench_agreement, "reference": bench_reference}


def main(argv=None):
    parser = argparse.ArgumentParser(description="benches of the discrete-time model")
    parser.add_argument("bench", choices=sorted(COMMANDS))
    args = parser.parse_args(argv)
    try:
        COMMANDS[args.bench]()
    except (BlockError, MeasureError, KeyError, ValueError, OSError) as error:
        print(f"model {args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
