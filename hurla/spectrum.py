"""SNDR of a coherently sampled tone."""

import math

import numpy as np

# 4-term Blackman-Harris: sidelobes at -92 dB, main lobe 4 bins each side
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS = 4


class SpectrumError(ValueError):
    pass


def coherent_tone(target_hz, sample_hz, samples):
    """Tone frequency nearest target with a whole number of cycles, prime to the record."""
    cycles = max(1, round(target_hz * samples / sample_hz))
    for offset in range(samples):
        for candidate in (cycles + offset, cycles - offset):
            if candidate > 0 and math.gcd(candidate, samples) == 1:
                return candidate, candidate * sample_hz / samples
    raise SpectrumError("no coherent tone")


def window(samples):
    phase = 2 * np.pi * np.arange(samples) / samples
    return sum((-1) ** k * a * np.cos(k * phase) for k, a in enumerate(WINDOW_TERMS))


def power_spectrum(values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 64:
        raise SpectrumError(f"need a 1-D record of at least 64 samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("record holds values that are not finite")
    spectrum = np.fft.rfft((values - values.mean()) * window(len(values)))
    return np.abs(spectrum) ** 2


def band_powers(values, sample_hz, tone_cycles, band_hz):
    """Tone power and all other power from DC to band_hz, windowed.

    The tone must fall on bin tone_cycles; bins within the window's main lobe of DC and of
    the tone are left out of the noise."""
    power = power_spectrum(values)
    samples = len(values)
    band_bin = int(band_hz * samples / sample_hz)
    if not LOBE_BINS < tone_cycles < band_bin - LOBE_BINS:
        raise SpectrumError(f"tone bin {tone_cycles} is not inside the band's {band_bin} bins")
    peak = LOBE_BINS + 1 + int(np.argmax(power[LOBE_BINS + 1:band_bin + 1]))
    if abs(peak - tone_cycles) > 1:
        raise SpectrumError(f"largest in-band bin is {peak}, not the tone's {tone_cycles}")

    # a tone within two lobes of DC shares bins with DC's lobe, and those count as neither
    tone = slice(tone_cycles - LOBE_BINS, tone_cycles + LOBE_BINS + 1)
    signal = power[tone].sum()
    judged = np.ones(band_bin + 1, dtype=bool)
    judged[:LOBE_BINS + 1] = False
    judged[tone] = False
    noise = power[:band_bin + 1][judged].sum()
    if signal <= 0 or noise <= 0:
        raise SpectrumError("no signal or no noise in the band")
    return float(signal), float(noise)


def sndr_db(values, sample_hz, tone_cycles, band_hz):
    """Tone power against all other power from DC to band_hz, in dB."""
    signal, noise = band_powers(values, sample_hz, tone_cycles, band_hz)
    return 10 * math.log10(signal / noise)


def pooled_sndr_db(records, sample_hz, tone_cycles, band_hz):
    """SNDR of several records of one tone, from their summed tone and noise powers.

    Each record's noise power scatters by about one over the root of the band's independent
    bins; summing over records narrows that scatter by the root of their number."""
    if len(records) < 1:
        raise SpectrumError("no records to pool")
    powers = [band_powers(values, sample_hz, tone_cycles, band_hz) for values in records]
    return 10 * math.log10(sum(signal for signal, _ in powers) / sum(noise for _, noise in powers))


def pooled_harmonic_dbc(records, tone_cycles, order):
    """Power of the tone's harmonic of the given order against the tone, over records pooled in power."""
    if len(records) < 1:
        raise SpectrumError("no records to pool")
    signal = harmonic = 0.0
    for values in records:
        power = power_spectrum(values)
        center = order * tone_cycles
        if center + LOBE_BINS >= len(power):
            raise SpectrumError(f"harmonic {order} at bin {center} is past the record's last bin")
        signal += power[tone_cycles - LOBE_BINS:tone_cycles + LOBE_BINS + 1].sum()
        harmonic += power[center - LOBE_BINS:center + LOBE_BINS + 1].sum()
    return 10 * math.log10(harmonic / signal)
