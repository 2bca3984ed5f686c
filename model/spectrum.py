# ==============================================================================
# spectrum.py                   SNDR of a bitstream and the bitstream reader
# ==============================================================================

import math

import numpy as np

# Four-term Blackman-Harris: its sidelobes lie 92 dB down, below the shaped
# quantization noise that would otherwise leak into the band
WINDOW = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


class BitstreamError(ValueError):
    pass


def window(length):
    n = np.arange(length)
    phase = 2 * math.pi * n / length
    return sum((-1) ** k * c * np.cos(k * phase) for k, c in enumerate(WINDOW))


def tone_bin(frequency, sample_rate, length):
    """Nearest odd FFT bin, so the tone is coherent and shares no factor with
    a power-of-two record."""
    k = int(round(frequency / sample_rate * length))
    return k if k % 2 else k + 1


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    spectrum = np.fft.rfft(window(samples.size) * (samples - np.mean(samples)))
    return np.abs(spectrum) ** 2


def sndr(samples, tone, band_bins, records=None):
    """SNDR in dB: power in the tone's main lobe against every other bin from
    the window's DC lobe to the band edge (noise and harmonics alike).

    samples may be one record or several of equal length (rows), whose power
    spectra are averaged."""
    samples = np.atleast_2d(np.asarray(samples, dtype=float))
    power = np.mean([power_spectrum(row) for row in samples], axis=0)
    if not (tone - LOBE_BINS > LOBE_BINS and tone + LOBE_BINS <= band_bins):
        raise ValueError(f"tone bin {tone} is not inside the band of {band_bins} bins")
    if band_bins >= power.size:
        raise ValueError("band reaches past half the sample rate")
    signal = np.sum(power[tone - LOBE_BINS:tone + LOBE_BINS + 1])
    band = np.arange(LOBE_BINS, band_bins + 1)
    noise = np.sum(power[band[(band < tone - LOBE_BINS) | (band > tone + LOBE_BINS)]])
    return 10 * math.log10(signal / noise)


# ------------------------------------------------------------------------------
# Bitstream files
# ------------------------------------------------------------------------------

def read_bitstream(path, length):
    """One bit a line, as +1/-1 or 1/0, into +1/-1. Anything else, a mix of
    the two codings or fewer than length bits fails."""
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    values = []
    for number, line in enumerate(lines, 1):
        try:
            value = float(line)
        except ValueError:
            raise BitstreamError(f"{path}:{number}: not a number: {line!r}") from None
        if value not in (-1.0, 0.0, 1.0):
            raise BitstreamError(f"{path}:{number}: {line!r} is not a bit")
        values.append(int(value))
    if len(values) < length:
        raise BitstreamError(f"{path}: {len(values)} bits, {length} needed")
    values = np.array(values[:length], dtype=np.int8)
    if np.any(values == -1) and np.any(values == 0):
        raise BitstreamError(f"{path}: mixes 0/1 and -1/+1 bits")
    return np.where(values == 0, -1, values).astype(np.int8)
