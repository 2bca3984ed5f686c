#!/usr/bin/env python3
# ==============================================================================
# plots.py                      Datasheet plots from the model sweeps
# ==============================================================================

import argparse
import json
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FAST_CLOCK = 12.8e6
SIZE = (5.0, 3.2)
DPI = 90


def finish(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def spectrum(data, path):
    values = np.array(data["spectrum"]["dbfs"])
    length = 2 * (values.size - 1)
    frequency = np.arange(values.size) * FAST_CLOCK / length
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], values[1:], linewidth=0.5)
    axes.axvline(50e3, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (Blackman-Harris)")
    axes.set_title(f"Model output, -6 dBFS at 10 kHz, SNDR {data['spectrum_sndr']:.1f} dB", fontsize=9)
    axes.set_ylim(-160, 5)
    finish(figure, path)


def amplitude(data, path):
    points = data["amplitude"]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([p["dbfs"] for p in points], [p["sndr"] for p in points], marker="o", markersize=3)
    axes.axhline(76, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 50 kHz (dB)")
    axes.grid(True, linewidth=0.3)
    finish(figure, path)


def jitter(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for speed, label in (("fast", "12.8 MHz"), ("slow", "3.2 MHz")):
        points = data["jitter"][speed]
        axes.semilogx([p["sigma"] for p in points], [p["sndr"] for p in points], marker="o", markersize=3, label=label)
    for level in (76, 63):
        axes.axhline(level, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("DAC edge jitter, sigma/Ts")
    axes.set_ylabel("SNDR at -6 dBFS (dB)")
    axes.legend(fontsize=8)
    axes.grid(True, linewidth=0.3)
    finish(figure, path)


def temperature(data, path):
    figure, axes = plt.subplots(figsize=SIZE)
    for passives in ("bcs", "typical", "wcs"):
        points = [p for p in data["temperature"] if p["passives"] == passives]
        axes.plot([p["temp"] for p in points], [p["fB/5"] for p in points], marker="o", markersize=3, label=passives)
    axes.axhline(76, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("SNDR at -6 dBFS, fB/5 (dB)")
    axes.legend(fontsize=8, title="passives", title_fontsize=8)
    axes.grid(True, linewidth=0.3)
    finish(figure, path)


def layout(folder, path):
    """The three drawn leaves of the first integrator's core, side by side."""
    images = [plt.imread(os.path.join(folder, f"{cell}_layout.png")) for cell in ("ota", "cmfb", "dac_switch")]
    figure, axes = plt.subplots(1, 3, figsize=(9, 3.2), gridspec_kw={"width_ratios": [i.shape[1] / i.shape[0] for i in images]})
    for axis, image, name in zip(axes, images, ("ota", "cmfb", "dac_switch")):
        axis.imshow(image)
        axis.set_title(name, fontsize=9)
        axis.axis("off")
    finish(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots")
    parser.add_argument("--data", required=True, help="JSON written by model/sweep.py")
    parser.add_argument("--layouts", required=True, help="folder with ota_layout.png, cmfb_layout.png, dac_switch_layout.png")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.data) as handle:
            data = json.load(handle)
        spectrum(data, os.path.join(args.out, "model_spectrum.png"))
        amplitude(data, os.path.join(args.out, "model_sndr_amplitude.png"))
        jitter(data, os.path.join(args.out, "model_sndr_jitter.png"))
        temperature(data, os.path.join(args.out, "model_sndr_temperature.png"))
        layout(args.layouts, os.path.join(args.out, "core_layout.png"))
    except (OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
