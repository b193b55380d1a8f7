"""In-band SNDR of a code stream."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal.windows import blackmanharris

from .errors import MeasureError

SAMPLE_RATE = 256e6
BAND = 1e6
TONE_HINT = 100e3

# The 4-term Blackman-Harris main lobe is 4 bins wide each side. Beyond that
# its leakage is under -92 dB, so 4 bins around DC and the peak hold all of
# their power.
LOBE_BINS = 4
NOISE_BINS = 16


@dataclass(frozen=True)
class SndrResult:
    sndr_db: float
    tone_frequency: float
    tone_amplitude: float
    signal_power: float
    noise_power: float
    resolution: float


def estimate_sndr(codes, sample_rate=SAMPLE_RATE, band=BAND, tone_hint=TONE_HINT):
    """SNDR in dB from DC to `band` for a tone near `tone_hint`.

    The tone is the peak found within a quarter of the hint's frequency (at
    least 4 bins) of the hint, and its power is summed over 4 bins each side
    of the peak. DC and its 4 neighbours are left out, and every other bin up
    to the band edge counts as noise plus distortion. Tone amplitude is in
    codes (peak) and powers are in codes squared. The tone must sit at least
    12 bins from DC, which at 256 MS/s and 100 kHz takes 30720 samples.
    """
    stream = np.asarray(codes, dtype=float)

    # inputs
    if stream.ndim != 1:
        raise MeasureError(f"code stream must be 1-D, got shape {stream.shape}")
    if not np.all(np.isfinite(stream)):
        raise MeasureError("code stream holds non-finite values")
    if not (np.isfinite(sample_rate) and sample_rate > 0):
        raise MeasureError(f"sample rate must be positive, got {sample_rate!r}")
    if not 0 < band <= sample_rate / 2:
        raise MeasureError(f"band edge {band:g} Hz must lie between 0 and {sample_rate / 2:g} Hz")
    if not 0 < tone_hint < band:
        raise MeasureError(f"tone hint {tone_hint:g} Hz must lie inside the {band:g} Hz band")

    # resolution
    count = stream.size
    needed = math.ceil(
        max(
            3 * LOBE_BINS * sample_rate / tone_hint,
            (LOBE_BINS + NOISE_BINS) * sample_rate / (band - tone_hint),
        )
    )
    if count < needed:
        raise MeasureError(
            f"stream of {count} samples is too short to resolve a tone at {tone_hint:g} Hz "
            f"and a {band:g} Hz band at {sample_rate:g} S/s, at least {needed} samples are needed"
        )
    resolution = sample_rate / count
    hint_bin = int(round(tone_hint / resolution))
    band_bin = int(math.floor(band / resolution * (1 + 1e-12)))

    # one-sided spectrum, scaled so a bin sum gives power in codes squared
    window = blackmanharris(count, sym=False)
    spectrum = np.fft.rfft((stream - stream.mean()) * window)
    power = 2 * np.abs(spectrum[: band_bin + 1]) ** 2 / (count * np.sum(window**2))

    # tone
    span = max(LOBE_BINS, hint_bin // 4)
    first = max(hint_bin - span, 2 * LOBE_BINS + 1)
    last = min(hint_bin + span, band_bin)
    peak = first + int(np.argmax(power[first : last + 1]))
    tone = np.arange(max(peak - LOBE_BINS, LOBE_BINS + 1), min(peak + LOBE_BINS, band_bin) + 1)
    signal_power = float(np.sum(power[tone]))
    if not signal_power > 0:
        raise MeasureError("stream holds no signal near the tone hint")

    # noise and distortion
    in_band = np.zeros(band_bin + 1, dtype=bool)
    in_band[LOBE_BINS + 1 :] = True
    in_band[tone] = False
    noise_power = float(np.sum(power[in_band]))

    if noise_power > 0:
        sndr = 10 * math.log10(signal_power / noise_power)
    else:
        sndr = math.inf
    frequency = float(np.sum(tone * power[tone]) / signal_power * resolution)
    return SndrResult(
        sndr_db=sndr,
        tone_frequency=frequency,
        tone_amplitude=math.sqrt(2 * signal_power),
        signal_power=signal_power,
        noise_power=noise_power,
        resolution=resolution,
    )
