import math

import numpy as np
import pytest

from penny_gauge import spectrum
from penny_gauge.measure import MeasureError, read_bits

SAMPLES = 65536
FCLK = 1.0
BAND = 0.25
AMPLITUDE = 1.0


def noisy_sine(tone_bin, sigma, seed=11):
    rng = np.random.default_rng(seed)
    phase = 2 * math.pi * tone_bin * np.arange(SAMPLES) / SAMPLES
    return AMPLITUDE * np.sin(phase + 0.3) + sigma * rng.standard_normal(SAMPLES)


def expected_sndr(tone_bin, sigma):
    """White noise spreads evenly over the SAMPLES/2 bins, and the band keeps its share."""
    last = int(BAND * SAMPLES / FCLK)
    bins = np.arange(spectrum.DC_BINS, last + 1)
    noise_bins = np.sum(np.abs(bins - tone_bin) > spectrum.LOBE_BINS)
    return 10 * math.log10((AMPLITUDE ** 2 / 2) / (sigma ** 2 * noise_bins / (SAMPLES / 2)))


# KNOWN ANSWER
@pytest.mark.parametrize("tone_bin", [1001, 1000.5, 4099.25])
def test_sine_in_white_noise(tone_bin):
    sigma = 10 ** (-60 / 20) * 2
    measured = spectrum.sndr_db(noisy_sine(tone_bin, sigma), FCLK, tone_bin / SAMPLES, BAND)
    assert measured == pytest.approx(expected_sndr(tone_bin, sigma), abs=0.5)


def test_twice_the_noise_is_3_db_lower():
    sigma = 1e-3
    once = spectrum.sndr_db(noisy_sine(1001, sigma), FCLK, 1001 / SAMPLES, BAND)
    twice = spectrum.sndr_db(noisy_sine(1001, sigma * math.sqrt(2)), FCLK, 1001 / SAMPLES, BAND)
    assert once - twice == pytest.approx(3.01, abs=0.3)


def test_wrong_tone_bin_is_seen():
    record = noisy_sine(1001, 1e-3)
    right = spectrum.sndr_db(record, FCLK, 1001 / SAMPLES, BAND)
    assert spectrum.sndr_db(record, FCLK, 1013 / SAMPLES, BAND) < right - 40


def test_window_leakage_stays_below_the_noise():
    """An off-bin tone at 70 dB: Hann gives about 51 dB here, and 3-term Blackman about 60."""
    sigma = 10 ** (-70 / 20)
    measured = spectrum.sndr_db(noisy_sine(1000.5, sigma), FCLK, 1000.5 / SAMPLES, BAND)
    assert measured == pytest.approx(expected_sndr(1000.5, sigma), abs=0.5)


def test_coherent_frequency_is_an_odd_bin_in_the_band():
    fsig = spectrum.coherent_frequency(5.12e6, 65536, 10e3)
    bin_number = fsig * 65536 / 5.12e6
    assert bin_number == int(bin_number) and int(bin_number) % 2 == 1
    assert 0 < fsig < 10e3


# BAD INPUT
def test_tone_out_of_band_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(noisy_sine(1001, 1e-3), FCLK, 0.3, BAND)


def test_swapped_clock_and_tone_fail():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(noisy_sine(1001, 1e-3), 1001 / SAMPLES, FCLK, BAND)


def test_short_record_fails():
    with pytest.raises(MeasureError):
        spectrum.sndr_db(np.ones(10), FCLK, 0.1, BAND)


def test_record_with_nan_fails():
    record = noisy_sine(1001, 1e-3)
    record[5] = np.nan
    with pytest.raises(MeasureError):
        spectrum.sndr_db(record, FCLK, 1001 / SAMPLES, BAND)


@pytest.mark.parametrize("bits", [[], [0, 1, 2, 1], [0, 1, -1]])
def test_garbled_bits_fail(bits):
    with pytest.raises(MeasureError):
        spectrum.bits_to_levels(bits)


def test_truncated_bitstream_file_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n" * 100 + "1")
    with pytest.raises(MeasureError):
        read_bits(path, 256)


# PEAK OF A SWEEP
@pytest.mark.parametrize("order", [1, -1])
def test_peak_picks_the_largest_in_either_order(order):
    levels = [-12.0, -6.0, -3.0][::order]
    sndrs = [70.5, 81.25, 79.0][::order]
    assert spectrum.peak(levels, sndrs) == (-6.0, 81.25)


def test_peak_of_a_ragged_sweep_fails():
    with pytest.raises(MeasureError):
        spectrum.peak([-6.0, -3.0], [80.0])
    with pytest.raises(MeasureError):
        spectrum.peak([-6.0, -3.0], [80.0, float("nan")])
