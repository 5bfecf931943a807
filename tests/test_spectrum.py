import math

import numpy as np
import pytest

from hurla import spectrum

SAMPLE_HZ = 100e6
SAMPLES = 4550
BAND_HZ = 2e6


def record(*tones, noise=0.0, seed=3):
    """Sum of (bins or Hz, amplitude) tones; a float frequency is taken in Hz."""
    time = np.arange(SAMPLES) / SAMPLE_HZ
    values = np.zeros(SAMPLES)
    for frequency, amplitude in tones:
        hz = frequency * SAMPLE_HZ / SAMPLES if isinstance(frequency, int) else frequency
        values += amplitude * np.sin(2 * np.pi * hz * time + 0.3)
    if noise:
        values += np.random.default_rng(seed).normal(0, noise, SAMPLES)
    return values


def expected_db(signal, *others):
    return 10 * math.log10(signal ** 2 / sum(other ** 2 for other in others))


def test_coherent_tone_near_200khz():
    cycles, hz = spectrum.coherent_tone(200e3, SAMPLE_HZ, SAMPLES)
    assert cycles == 9
    assert math.gcd(cycles, SAMPLES) == 1
    assert hz == pytest.approx(197.8e3, rel=1e-3)


def test_known_sndr_from_in_band_tones():
    values = record((9, 8.3), (27, 0.02), (61, 0.01))
    assert spectrum.sndr_db(values, SAMPLE_HZ, 9, BAND_HZ) == pytest.approx(expected_db(8.3, 0.02, 0.01), abs=0.5)


def test_known_sndr_from_white_noise():
    # white noise of sigma over the Nyquist band, a share of it inside the bins judged
    sigma = 0.5
    values = record((9, 8.3), noise=sigma)
    judged = int(BAND_HZ * SAMPLES / SAMPLE_HZ) - spectrum.LOBE_BINS - (2 * spectrum.LOBE_BINS + 1)
    noise_power = sigma ** 2 * judged / (SAMPLES / 2)
    expected = 10 * math.log10(8.3 ** 2 / 2 / noise_power)
    assert spectrum.sndr_db(values, SAMPLE_HZ, 9, BAND_HZ) == pytest.approx(expected, abs=0.5)


def test_strong_out_of_band_ripple_barely_moves_it():
    # PWM ripple of 40 counts peak to peak at 19 MHz, not on a bin
    clean = spectrum.sndr_db(record((9, 8.3), (40, 0.01)), SAMPLE_HZ, 9, BAND_HZ)
    ripple = spectrum.sndr_db(record((9, 8.3), (40, 0.01), (19.0137e6, 20.0)), SAMPLE_HZ, 9, BAND_HZ)
    assert abs(ripple - clean) <= 0.5


def test_doubling_the_tone_adds_6db():
    small = spectrum.sndr_db(record((9, 4.0), (33, 0.01)), SAMPLE_HZ, 9, BAND_HZ)
    large = spectrum.sndr_db(record((9, 8.0), (33, 0.01)), SAMPLE_HZ, 9, BAND_HZ)
    assert large - small == pytest.approx(20 * math.log10(2), abs=0.05)


def test_sign_signal_over_noise():
    assert spectrum.sndr_db(record((9, 8.3), (33, 0.083)), SAMPLE_HZ, 9, BAND_HZ) == pytest.approx(40.0, abs=0.1)


def test_tone_not_on_its_bin_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record((30, 8.3), (9, 0.01)), SAMPLE_HZ, 9, BAND_HZ)


@pytest.mark.parametrize("values", [[], [1.0] * 10, np.ones((100, 2)), [float("nan")] * 4550])
def test_missing_or_garbled_record_fails(values):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(values, SAMPLE_HZ, 9, BAND_HZ)


def test_tone_outside_the_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(record((200, 8.3)), SAMPLE_HZ, 200, BAND_HZ)


def test_pooled_records_read_the_known_sndr():
    # four noisy records of one tone: the pooled figure sits on the known SNDR
    sigma = 0.5
    judged = int(BAND_HZ * SAMPLES / SAMPLE_HZ) - spectrum.LOBE_BINS - (2 * spectrum.LOBE_BINS + 1)
    expected = 10 * math.log10(8.3 ** 2 / 2 / (sigma ** 2 * judged / (SAMPLES / 2)))
    records = [record((9, 8.3), noise=sigma, seed=seed) for seed in (11, 12, 13, 14)]
    assert spectrum.pooled_sndr_db(records, SAMPLE_HZ, 9, BAND_HZ) == pytest.approx(expected, abs=0.3)


def test_pooled_records_are_powers_not_decibels():
    # one record at 40 dB and one at 30 dB pool to the mean noise power, not to 35 dB
    quiet = record((9, 8.3), (33, 0.083))
    loud = record((9, 8.3), (33, 0.083 * math.sqrt(10)))
    pooled = spectrum.pooled_sndr_db([quiet, loud], SAMPLE_HZ, 9, BAND_HZ)
    assert pooled == pytest.approx(10 * math.log10(2 / (1e-4 + 1e-3)), abs=0.1)


def test_pooling_nothing_or_a_garbled_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.pooled_sndr_db([], SAMPLE_HZ, 9, BAND_HZ)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.pooled_sndr_db([record((9, 8.3), (33, 0.083)), [float("nan")] * SAMPLES], SAMPLE_HZ, 9, BAND_HZ)


def test_third_harmonic_reads_its_known_level():
    records = [record((9, 8.3), (27, 8.3e-3), noise=1e-3, seed=seed) for seed in (11, 12)]
    assert spectrum.pooled_harmonic_dbc(records, 9, 3) == pytest.approx(-60.0, abs=0.3)


def test_harmonic_past_the_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.pooled_harmonic_dbc([record((9, 8.3))], 9, 300)


def test_tone_next_to_dc_reads_the_known_sndr():
    # 5 cycles in 2501 samples: the tone's lobe reaches into DC's, whose bins are judged as neither
    samples, sigma = 2501, 0.5
    time = np.arange(samples) / SAMPLE_HZ
    values = 8.3 * np.sin(2 * np.pi * 5 * SAMPLE_HZ / samples * time + 0.3)
    values += np.random.default_rng(5).normal(0, sigma, samples)
    judged = int(BAND_HZ * samples / SAMPLE_HZ) - (5 + spectrum.LOBE_BINS)
    expected = 10 * math.log10(8.3 ** 2 / 2 / (sigma ** 2 * judged / (samples / 2)))
    assert spectrum.sndr_db(values, SAMPLE_HZ, 5, BAND_HZ) == pytest.approx(expected, abs=0.5)
