"""SNDR of a modulator record from a Blackman-Harris spectrum."""

import math

import numpy as np
from scipy.signal import windows

from penny_gauge.measure import MeasureError

DC_BINS = 4  # main-lobe half width of the 4-term Blackman-Harris window
LOBE_BINS = 5


def coherent_frequency(fclk, samples, band, fraction=0.5):
    """A tone on an odd FFT bin near `fraction` of the band, so it fits the record exactly."""
    bin_number = int(round(fraction * band * samples / fclk)) | 1
    return bin_number * fclk / samples


def power_spectrum(record):
    record = np.asarray(record, dtype=float)
    if record.ndim != 1 or record.size < 64:
        raise MeasureError(f"record of {record.size} samples is too short for a spectrum")
    if not np.all(np.isfinite(record)):
        raise MeasureError("record holds a value that is not finite")
    window = windows.blackmanharris(record.size, sym=False)
    spectrum = np.fft.rfft((record - record.mean()) * window)
    return np.abs(spectrum) ** 2


def sndr_db(record, fclk, fsig, band):
    """Signal over noise and distortion in the band, from one record.

    Bins within LOBE_BINS of the tone are the signal, the first DC_BINS are left out, and every
    other bin up to `band` is noise or distortion.
    """
    record = np.asarray(record, dtype=float)
    if not 0 < fsig < band <= fclk / 2:
        raise MeasureError(f"need 0 < fsig < band <= fclk/2, got fsig {fsig:g}, band {band:g}")
    power = power_spectrum(record)
    bins = np.arange(power.size)
    tone = fsig * record.size / fclk
    last = int(math.floor(band * record.size / fclk))
    signal = np.abs(bins - tone) <= LOBE_BINS
    noise = (bins >= DC_BINS) & (bins <= last) & ~signal
    if tone - LOBE_BINS < DC_BINS:
        raise MeasureError(f"tone at bin {tone:.1f} sits in the DC bins of a {record.size}-sample record")
    if not noise.any():
        raise MeasureError("no noise bins in the band")
    noise_power = power[noise].sum()
    if noise_power <= 0:
        raise MeasureError("no noise in the band, so the SNDR is unbounded")
    return float(10 * math.log10(power[signal].sum() / noise_power))


def bits_to_levels(bits):
    """A 0/1 bitstream as -1/+1 levels; anything but 0 or 1 fails."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("empty bitstream")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("bitstream holds values other than 0 and 1")
    return 2.0 * bits - 1.0


def peak(amplitudes, sndrs):
    """Amplitude and SNDR of the best point of an amplitude sweep."""
    amplitudes = [float(value) for value in amplitudes]
    sndrs = [float(value) for value in sndrs]
    if not sndrs or len(amplitudes) != len(sndrs):
        raise MeasureError("an amplitude sweep needs one SNDR for every amplitude")
    if any(math.isnan(value) for value in sndrs):
        raise MeasureError("an SNDR of the sweep is not a number")
    best = int(np.argmax(sndrs))
    return amplitudes[best], sndrs[best]
