import math

import numpy as np
import pytest

from measure import MeasureError, estimate_sndr

RATE = 256e6
BAND = 1e6
COUNT = 2**20
TONE = 101.3e3
AMPLITUDE = 8.5  # codes, -3 dBFS of the 12-code half range
HARMONICS = {2: 0.012, 3: 0.008}
NOISE = 0.032  # codes squared, white over 0 to 128 MHz
MID = 12.0

SAMPLES = np.arange(COUNT)


def tone(frequency, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency / RATE * SAMPLES + phase)


def noise(power, seed=7):
    return math.sqrt(power) * np.random.default_rng(seed).standard_normal(COUNT)


def stream(amplitude=AMPLITUDE, harmonics=HARMONICS, noise_power=NOISE, frequency=TONE):
    codes = MID + tone(frequency, amplitude)
    for order, level in harmonics.items():
        codes += tone(order * frequency, level, phase=0.3 * order)
    return codes + noise(noise_power)


def expected_db(amplitude=AMPLITUDE, harmonics=HARMONICS, noise_power=NOISE):
    signal = amplitude**2 / 2
    distortion = sum(level**2 / 2 for level in harmonics.values())
    return 10 * math.log10(signal / (distortion + noise_power * BAND / (RATE / 2)))


# known answers

def test_tone_harmonics_and_noise():
    result = estimate_sndr(stream(), RATE, BAND, 100e3)
    assert result.sndr_db == pytest.approx(expected_db(), abs=0.5)
    assert result.tone_amplitude == pytest.approx(AMPLITUDE, rel=0.01)
    assert abs(result.tone_frequency - TONE) < result.resolution / 2
    assert result.resolution == pytest.approx(RATE / COUNT)


def test_quantized_stream():
    # White noise of 0.5 code rms dithers the rounding, so its error adds 1/12 code squared.
    codes = np.clip(np.round(stream(noise_power=0.25)), 0, 24).astype(int)
    result = estimate_sndr(codes, RATE, BAND, 100e3)
    assert result.sndr_db == pytest.approx(expected_db(noise_power=0.25 + 1 / 12), abs=0.5)
    assert result.tone_amplitude == pytest.approx(AMPLITUDE, rel=0.01)


def test_double_noise_reads_3_db_lower():
    single = estimate_sndr(stream(harmonics={}), RATE, BAND, 100e3)
    double = estimate_sndr(stream(harmonics={}, noise_power=2 * NOISE), RATE, BAND, 100e3)
    assert single.sndr_db - double.sndr_db == pytest.approx(3.01, abs=0.1)
    assert double.sndr_db == pytest.approx(expected_db(harmonics={}, noise_power=2 * NOISE), abs=0.5)


def test_double_noise_with_harmonics():
    single = estimate_sndr(stream(), RATE, BAND, 100e3)
    double = estimate_sndr(stream(noise_power=2 * NOISE), RATE, BAND, 100e3)
    step = expected_db() - expected_db(noise_power=2 * NOISE)
    assert single.sndr_db - double.sndr_db == pytest.approx(step, abs=0.2)


# Without noise, a spur of 1/100 of the tone just inside the band gives exactly
# 40 dB. A spur ten times larger just outside must not count.
def test_band_edge():
    codes = MID + tone(TONE, 8.0) + tone(0.95e6, 0.08) + tone(1.05e6, 0.8)
    result = estimate_sndr(codes, RATE, BAND, 100e3)
    assert result.sndr_db == pytest.approx(40.0, abs=0.05)
    narrow = estimate_sndr(codes, RATE, 0.9e6, 100e3)
    assert narrow.sndr_db > 80


def test_dc_offset_ignored():
    low = estimate_sndr(stream() - MID + 1.0, RATE, BAND, 100e3)
    high = estimate_sndr(stream() + 10.0, RATE, BAND, 100e3)
    assert low.sndr_db == pytest.approx(high.sndr_db, abs=1e-6)


# streams that must not pass for the original

def test_tone_outside_band():
    result = estimate_sndr(stream(frequency=2.0e6), RATE, BAND, 100e3)
    assert result.sndr_db < expected_db() - 30
    assert result.tone_amplitude < AMPLITUDE / 10


def test_signal_and_noise_swapped():
    original = expected_db()
    in_band_noise = NOISE * BAND / (RATE / 2)
    swapped_amplitude = math.sqrt(2 * in_band_noise)
    swapped_noise = AMPLITUDE**2 / 2 * (RATE / 2) / BAND
    result = estimate_sndr(stream(swapped_amplitude, {}, swapped_noise), RATE, BAND, 100e3)
    assert result.sndr_db < 0
    assert result.sndr_db < original - 40


# inputs that must raise

def test_short_stream():
    codes = stream()[: 2**14]
    with pytest.raises(MeasureError, match="too short"):
        estimate_sndr(codes, RATE, BAND, 100e3)


def test_non_finite_stream():
    codes = stream()
    codes[1000] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        estimate_sndr(codes, RATE, BAND, 100e3)
    codes[1000] = np.inf
    with pytest.raises(MeasureError, match="non-finite"):
        estimate_sndr(codes, RATE, BAND, 100e3)


@pytest.mark.parametrize("band, hint", [(1e6, 1.2e6), (1e6, 0.0), (200e6, 100e3)])
def test_bad_band_or_hint(band, hint):
    with pytest.raises(MeasureError):
        estimate_sndr(stream(), RATE, band, hint)


def test_constant_stream():
    with pytest.raises(MeasureError, match="no signal"):
        estimate_sndr(np.full(COUNT, 12), RATE, BAND, 100e3)
