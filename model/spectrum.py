import math

import numpy as np
from scipy.signal.windows import hann

from .loop import simulate

FS = 2.048e6
DC_BINS = 3
LOBE = 2

# decisions from reset that are dropped. the tone runs through them, so the analysed record
# still holds a whole number of periods
WARMUP = 1024


def coherent_tone(samples, frequency, fs=FS):
    """Nearest odd bin coprime with the record length, and its exact frequency."""
    if samples < 8 or frequency <= 0 or frequency >= fs / 2:
        raise ValueError(f"no tone at {frequency} Hz in {samples} samples")
    target = round(frequency * samples / fs)
    for distance in range(samples // 2):
        for candidate in (target - distance, target + distance):
            if 0 < candidate < samples // 2 and candidate % 2 and math.gcd(candidate, samples) == 1:
                return candidate, candidate * fs / samples
    raise ValueError(f"no odd bin coprime with {samples} near {frequency} Hz")


def band_edge(samples, osr):
    return samples // (2 * osr)


def sndr(signal, osr, tone_bin):
    """In-band signal to noise and distortion in dB, Hann window, harmonics counted as distortion."""
    signal = np.asarray(signal, dtype=float)
    if signal.ndim != 1 or not np.all(np.isfinite(signal)):
        raise ValueError("signal must be a one-dimensional array of finite values")
    if osr < 1 or int(osr) != osr:
        raise ValueError(f"osr must be a positive integer, not {osr!r}")
    samples = len(signal)
    edge = band_edge(samples, int(osr))
    if not DC_BINS + LOBE <= tone_bin <= edge - LOBE:
        raise ValueError(f"tone bin {tone_bin} is not clear of DC and inside the band of {edge} bins")

    power = np.abs(np.fft.rfft(signal * hann(samples, sym=False))) ** 2
    band = power[DC_BINS:edge + 1]
    tone = slice(tone_bin - LOBE - DC_BINS, tone_bin + LOBE + 1 - DC_BINS)
    wanted = band[tone].sum()
    unwanted = band.sum() - wanted
    if unwanted <= 0:
        raise ValueError("no noise in band")
    return 10 * math.log10(wanted / unwanted)


def tone_sndr(loop, amplitude, frequency, samples, osr, seed=1, noise=True):
    tone_bin, exact = coherent_tone(samples, frequency)
    time = np.arange(WARMUP + samples) / FS
    x = amplitude * np.sin(2 * np.pi * exact * time)
    bits = simulate(loop, x, seed=seed, noise=noise)
    return sndr(bits[WARMUP:], osr, tone_bin)


def sndr_osr256_db(loop, seed=1):
    return tone_sndr(loop, loop.vref_v / 2, 1e3, 2 ** 18, 256, seed)


def sndr_osr64_db(loop, seed=1):
    return tone_sndr(loop, loop.vref_v / 2, 4e3, 2 ** 16, 64, seed)
