import math
import pathlib

import numpy as np
import pytest

from penny_gauge import measure

CASES = pathlib.Path(__file__).parent / "cases"


def first_order_stream(amplitude, cycles, clocks):
    """Bits of an ideal first-order modulator fed a sine of the given fraction of full scale."""
    state, bits = 0.0, []
    for n in range(clocks):
        x = amplitude * math.sin(2 * math.pi * cycles * n / clocks)
        bit = 1 if state >= 0 else 0
        state += x - (2 * bit - 1)
        bits.append(bit)
    return np.array(bits)


# DENSITY
def test_density_of_known_stream():
    bits = measure.read_bits(CASES / "quarter_256.txt", 256)
    assert measure.density(bits) == pytest.approx(0.25, abs=1e-12)


def test_density_counts_ones_not_zeros():
    bits = measure.read_bits(CASES / "quarter_256.txt", 256)
    assert abs(measure.density(bits) - 0.75) > 0.4


@pytest.mark.parametrize("name", ["quarter_255.txt", "garbled_digit.txt", "garbled_float.txt", "empty.txt"])
def test_bad_bitstreams_fail(name):
    with pytest.raises(measure.MeasureError):
        measure.read_bits(CASES / name, 256)


def test_missing_bitstream_fails():
    assert measure.main(["density", str(CASES / "no_such_stream.txt"), "--clocks", "256"]) == 1


def test_density_command(capsys):
    assert measure.main(["density", str(CASES / "quarter_256.txt"), "--clocks", "256"]) == 0
    assert capsys.readouterr().out.strip() == "density = 0.250000"


def test_truncated_stream_command_fails(capsys):
    assert measure.main(["density", str(CASES / "quarter_255.txt"), "--clocks", "256"]) == 1
    assert "density" not in capsys.readouterr().out


# SINE FIT
def test_fit_of_pure_tone():
    n = np.arange(1024)
    samples = 0.3 * np.sin(2 * np.pi * 5 * n / 1024 + 0.7) + 0.1
    assert measure.sine_amplitude(samples, 5) == pytest.approx(0.3, rel=1e-9)


def test_fit_ignores_other_tones():
    n = np.arange(1024)
    samples = 0.3 * np.sin(2 * np.pi * n / 1024) + 0.6 * np.sin(2 * np.pi * 2 * n / 1024)
    assert measure.sine_amplitude(samples, 1) == pytest.approx(0.3, rel=1e-9)


def test_sine_gain_of_ideal_modulator():
    bits = first_order_stream(0.5, 1, 1024)
    assert measure.sine_gain(bits, 5.12e6, 5e3, 0.5) == pytest.approx(1.0, abs=0.02)


def test_sine_gain_maps_bits_to_plus_minus_one():
    bits = first_order_stream(0.25, 1, 1024)
    assert measure.sine_gain(bits, 5.12e6, 5e3, 0.25) == pytest.approx(1.0, abs=0.04)
    assert measure.sine_gain(bits, 5.12e6, 5e3, 0.5) == pytest.approx(0.5, abs=0.02)


def test_sine_gain_needs_whole_periods():
    with pytest.raises(measure.MeasureError):
        measure.sine_gain(np.ones(1000, dtype=int), 5.12e6, 5e3, 0.5)


# WORST CASE
@pytest.mark.parametrize("values", [[31.5, 12.25], [12.25, 31.5]])
def test_worst_of_a_max_limit_is_largest(values):
    assert measure.worst(values, "max") == 31.5
    assert measure.worst(values, "min") == 12.25


def test_worst_refuses_nan_and_empty():
    with pytest.raises(measure.MeasureError):
        measure.worst([1.0, float("nan")], "max")
    with pytest.raises(measure.MeasureError):
        measure.worst([], "max")


@pytest.mark.parametrize("log", ["figures_pos_worse.log", "figures_neg_worse.log"])
def test_worst_command_both_orders(log, capsys):
    argv = ["worst", str(CASES / log), "t_resolve_pos_ns", "t_resolve_neg_ns", "--sense", "max", "--as", "t_resolve_ns"]
    assert measure.main(argv) == 0
    assert capsys.readouterr().out.strip() == "t_resolve_ns = 31.5"


def test_worst_command_fails_on_missing_figure(capsys):
    argv = ["worst", str(CASES / "figures_missing.log"), "t_resolve_pos_ns", "t_resolve_neg_ns",
            "--sense", "max", "--as", "t_resolve_ns"]
    assert measure.main(argv) == 1
    assert "t_resolve_ns" not in capsys.readouterr().out
