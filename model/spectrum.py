import math
import numbers

import numpy as np
from scipy.signal import windows

FULL_SCALE_POWER = 0.5          # sine of 1.0 V peak
LOBE_HALF_WIDTH = 2             # Hann main lobe, bins either side of the tone
COHERENCE_TOLERANCE = 1e-6      # bins


# SPECTRUM

def power_spectrum(y):
    """One-sided Hann spectrum in V^2 a bin.

    The scale makes a bin of white noise hold 2 var / n and the main lobe of a
    sine hold its power, so both noise and tones read true.
    """
    samples = np.asarray(y, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise ValueError(f"need a 1-D record of at least 64 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("the record holds non-finite samples")

    count = samples.size
    window = windows.hann(count, sym=False)
    spectrum = np.fft.rfft(samples * window)
    power = 2 * np.abs(spectrum) ** 2 / (count * np.sum(window ** 2))
    power[0] /= 2
    if count % 2 == 0:
        power[-1] /= 2
    return power


def _band_edge_bin(count, fs, band):
    if not 0 < band <= fs / 2:
        raise ValueError(f"band {band} Hz is not within 0 to fs/2 = {fs / 2} Hz")
    return int(math.floor(band * count / fs + COHERENCE_TOLERANCE))


def _lobe_bins(position, count):
    first = math.ceil(position - LOBE_HALF_WIDTH - COHERENCE_TOLERANCE)
    last = math.floor(position + LOBE_HALF_WIDTH + COHERENCE_TOLERANCE)
    if first <= LOBE_HALF_WIDTH or last >= count // 2:
        raise ValueError(f"a tone at bin {position:.3f} overlaps DC or Nyquist in {count} samples")
    return np.arange(first, last + 1)


def _signal_bin(f_signal, fs, count, band_edge):
    position = f_signal * count / fs
    nearest = round(position)
    if abs(position - nearest) > COHERENCE_TOLERANCE:
        raise ValueError(f"{f_signal} Hz falls at bin {position:.4f}, not on a bin; "
                         "use coherent_frequency")
    if nearest + LOBE_HALF_WIDTH > band_edge:
        raise ValueError(f"{f_signal} Hz is not inside the band")
    return nearest


def _inband_noise_power(y, fs, band, f_signal=None):
    power = power_spectrum(y)
    count = len(y)
    edge = _band_edge_bin(count, fs, band)

    counted = np.zeros(power.size, dtype=bool)
    counted[LOBE_HALF_WIDTH + 1:edge + 1] = True
    signal = 0.0
    if f_signal is not None:
        bins = _lobe_bins(_signal_bin(f_signal, fs, count, edge), count)
        signal = np.sum(power[bins])
        counted[bins] = False

    noise = np.sum(power[counted])
    if noise <= 0:
        raise ValueError("no noise left in the band")
    return noise, signal


# FIGURES

def sndr_db(y, fs, band, f_signal):
    noise, signal = _inband_noise_power(y, fs, band, f_signal)
    if signal <= 0:
        raise ValueError(f"no signal at {f_signal} Hz")
    return 10 * np.log10(signal / noise)


def inband_noise_dbfs(y, fs, band, f_signal=None):
    noise, _ = _inband_noise_power(y, fs, band, f_signal)
    return 10 * np.log10(noise / FULL_SCALE_POWER)


def dynamic_range_db(noise_dbfs):
    return -finite_number(noise_dbfs)


def tone_dbfs(y, fs, f_tone):
    power = power_spectrum(y)
    bins = _lobe_bins(f_tone * len(y) / fs, len(y))
    tone = np.sum(power[bins])
    if tone <= 0:
        raise ValueError(f"no power at {f_tone} Hz")
    return 10 * np.log10(tone / FULL_SCALE_POWER)


def coherent_frequency(f_near, fs, n):
    """Frequency of the odd bin nearest f_near, so a sine of it is coherent in n samples."""
    if not 0 < f_near < fs / 2 or n < 4:
        raise ValueError(f"no bin for {f_near} Hz at fs = {fs} Hz in {n} samples")
    position = f_near * n / fs
    odd = 2 * round((position - 1) / 2) + 1
    if odd >= n / 2:
        odd -= 2
    if odd < 1:
        raise ValueError(f"no odd bin below Nyquist in {n} samples")
    return odd * fs / n


# WORST OVER CORNERS AND SAMPLES

def finite_number(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{value!r} is not a number")
    if not math.isfinite(value):
        raise ValueError(f"{value!r} is not finite")
    return float(value)


def worst(values, sense):
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be 'max' or 'min', not {sense!r}")
    if isinstance(values, (str, bytes)) or not hasattr(values, "__iter__"):
        raise ValueError(f"{values!r} is not a list of figures")
    figures = [finite_number(value) for value in values]
    if not figures:
        raise ValueError("no figures")
    return max(figures) if sense == "max" else min(figures)
