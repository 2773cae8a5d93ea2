import math

import numpy as np
import pytest

from penny_gauge import model, spectrum
from penny_gauge.measure import MeasureError

VR = 0.6
KELVIN = 300.15


def parameters(**changes):
    values = dict(alpha1=0.0077, beta1=0.9925, k1=0.97, alpha2=0.010, beta2=0.99, k2=0.133,
                  g2=5.9, v_limit=0.15)
    values.update(changes)
    return model.Parameters(**values)


def loop_rows(p, xin, clocks=128, start_bit=1, k2_previous=0.0):
    """Rows n = 0..clocks of v1, v2 and d as the sampling decks write them, from the plan's equations.

    `xin` is one input for every row or one input a row.
    """
    x = np.broadcast_to(np.asarray(xin, dtype=float) * p.vr, clocks + 1)
    g = lambda v: p.g2 * p.v_limit * math.tanh((v + p.offset_g2) / p.v_limit)
    sign = lambda bit: 1.0 if bit else -1.0
    v1, v2, bits = [0.0], [p.alpha2 * (g(0.0) - p.k2 * p.vr * sign(start_bit))], [start_bit]
    for n in range(1, clocks + 1):
        bits.append(int(v2[n - 1] + p.offset_comparator > 0))
        v1.append(p.beta1 * v1[n - 1] + p.alpha1 * (x[n] - p.k1 * p.vr * sign(bits[n - 1])))
        v2.append(p.beta2 * v2[n - 1] + p.alpha2 * (g(v1[n]) - p.k2 * p.vr * sign(bits[n])
                                                     - k2_previous * p.vr * sign(bits[n - 1])))
    return {"x": x if np.ptp(x) else x[0], "v1": np.array(v1), "v2": np.array(v2), "bits": np.array(bits)}


# LOOP TIMING
def test_int1_sees_the_previous_bit_and_int2_the_present_one():
    p = parameters()
    rows = loop_rows(p, 0.4, clocks=40)
    bits, v2 = model.simulate(p, np.full(40, 0.4 * VR), start_bit=1)
    assert list(bits) == list(rows["bits"][1:])
    assert np.allclose(v2, rows["v2"][1:], rtol=0, atol=1e-12)


def test_first_clock_uses_the_stored_bit():
    """With v2 negative after phase 2 of clock 0, d[1] is 0 while int1 still integrates d[0] = 1."""
    p = parameters()
    bits, v2 = model.simulate(p, np.zeros(2), start_bit=1)
    assert bits[0] == 0
    v1_first = -p.alpha1 * p.k1 * VR
    v2_zero = -p.alpha2 * p.k2 * VR
    expected = p.beta2 * v2_zero + p.alpha2 * (p.g2 * p.v_limit * math.tanh(v1_first / p.v_limit) + p.k2 * VR)
    assert v2[0] == pytest.approx(expected, rel=1e-12)


def test_delayed_loop_loses_sndr_with_the_book_values():
    """With int1 a clock behind, the reference book's values peak near 62 dB, not 93."""
    book = model.Parameters(alpha1=0.0123, beta1=1 - 0.0123, k1=1.0, alpha2=0.0062, beta2=1 - 0.0062,
                            k2=0.0621, g2=6.0, v_limit=100.0, fclk=10e6)
    _, (_, best) = model.sweep(book, band=20e3)
    assert 55 < best < 70


def test_density_follows_the_input():
    p = parameters()
    assert model.density(p, 0.0) == pytest.approx(0.5, abs=0.01)
    assert model.density(p, 0.4) == pytest.approx(0.7, abs=0.01)
    assert model.density(p, -0.4) == pytest.approx(0.3, abs=0.01)


def test_noise_is_seeded():
    p = parameters(noise_int1=5e-6, noise_comparator=5e-4)
    first, _ = model.simulate(p, np.full(512, 0.1))
    second, _ = model.simulate(p, np.full(512, 0.1))
    assert np.array_equal(first, second)


# NOISE ESTIMATES
def test_r1_noise_holds_the_poly_body():
    """ngspice leaves the poly body silent, so a branch .noise of zero must still give 4kT*R1 a side."""
    r1, window, alpha1 = 1.0e6, 91e-9, 0.0077
    rms = model.int1_noise(alpha1, 0.0, r1, KELVIN, window)
    floor = alpha1 * math.sqrt(0.9 * 2 * 4 * model.BOLTZMANN * KELVIN * r1 / (2 * window))
    assert rms >= floor


def test_r1_noise_matches_the_budget():
    """4kT*R1/(T_int*OSR) in band at 85 C and 1 MOhm is 8.5e-10 V^2."""
    r1, window = 1.0e6, 91e-9
    per_clock = (model.int1_noise(1.0, 0.0, r1, 358.15, window)) ** 2
    assert per_clock / 256 == pytest.approx(8.5e-10, rel=0.02)


def test_g2_noise_holds_both_loads():
    psd = model.g2_noise_psd(0.0, 0.0, 1e6, 6.0, KELVIN)
    assert psd == pytest.approx(2 * 4 * model.BOLTZMANN * KELVIN * 1e6 / 36, rel=1e-9)


# FITS
def test_int1_and_int2_fits_recover_the_equations():
    p = parameters(offset_g2=0.4e-3)
    runs = [loop_rows(p, xin) for xin in (-0.4, 0.0, 0.4)]
    one = model.fit_int1(runs, VR)
    two = model.fit_int2(runs, VR, p.g2, p.v_limit, 0.0)
    assert one["alpha1"] == pytest.approx(p.alpha1, rel=1e-6)
    assert one["k1"] == pytest.approx(p.k1, rel=1e-6)
    assert one["beta1"] == pytest.approx(p.beta1, rel=1e-6)
    assert two["alpha2"] == pytest.approx(p.alpha2, rel=1e-3)
    assert two["k2"] == pytest.approx(p.k2, rel=1e-3)
    assert two["beta2"] == pytest.approx(p.beta2, rel=1e-4)
    assert two["offset_g2"] == pytest.approx(0.4e-3, rel=1e-2)


def test_int2_previous_bit_is_folded_into_k2():
    p = parameters()
    runs = [loop_rows(p, xin, k2_previous=0.04) for xin in (-0.4, 0.0, 0.4)]
    two = model.fit_int2(runs, VR, p.g2, p.v_limit, 0.0)
    assert two["k2_previous"] == pytest.approx(0.04, rel=1e-3)
    assert two["k2"] == pytest.approx(p.k2 + 0.04, rel=1e-3)


def test_fits_of_the_stepped_loop_run_recover_the_equations():
    p = parameters(offset_g2=0.4e-3)
    run = loop_rows(p, model.loop_inputs(VR) / VR, clocks=model.LOOP_CLOCKS, k2_previous=0.02)
    one = model.fit_int1([run], VR)
    two = model.fit_int2([run], VR, p.g2, p.v_limit, 0.0)
    assert one["alpha1"] == pytest.approx(p.alpha1, rel=1e-6)
    assert one["beta1"] == pytest.approx(p.beta1, rel=1e-6)
    assert two["beta2"] == pytest.approx(p.beta2, rel=1e-4)
    assert two["k2"] == pytest.approx(p.k2 + 0.02, rel=1e-3)


def test_loop_run_steps_its_input_after_the_step_clock():
    x = model.loop_inputs(VR)
    assert x.size == model.LOOP_CLOCKS + 1
    assert set(x[:model.LOOP_STEP + 1]) == {model.LOOP_X[0] * VR}
    assert set(x[model.LOOP_STEP + 1:]) == {model.LOOP_X[1] * VR}


def test_inputs_of_the_wrong_length_fail():
    run = loop_rows(parameters(), 0.4, clocks=16)
    with pytest.raises(MeasureError):
        model.fit_int1([dict(run, x=np.zeros(8))], VR)


def test_int1_fit_with_the_bits_a_clock_late_is_wrong():
    p = parameters()
    run = loop_rows(p, 0.4)
    shifted = dict(run, bits=np.concatenate([[1], run["bits"][:-1]]))
    fitted = model.fit_int1([shifted], VR)
    assert abs(fitted["k1"] - p.k1) > 0.05 or fitted["int1_fit_residual_uv"] > 10


def test_g2_fit_recovers_gain_compression_and_offset():
    vin = np.linspace(-0.3, 0.3, 121)
    vout = 5.9 * 0.15 * np.tanh((vin + 1.5e-3) / 0.15)
    fitted = model.fit_g2(vin, vout)
    assert fitted["g2"] == pytest.approx(5.9, rel=1e-3)
    assert fitted["v_limit"] == pytest.approx(0.15, rel=1e-3)
    assert fitted["offset_g2"] == pytest.approx(1.5e-3, rel=1e-3)


def test_g2_fit_of_a_narrow_sweep_fails():
    vin = np.linspace(-2e-3, 2e-3, 5)
    with pytest.raises(MeasureError):
        model.fit_g2(vin, 6 * vin)


# AGREEMENT
@pytest.mark.parametrize("order", [1, -1])
def test_largest_difference_in_either_order(order):
    pairs = [(0.30, 0.2969), (0.50, 0.5000), (0.6953, 0.7070)][::order]
    assert model.largest_difference(pairs) == pytest.approx(0.0117)


def test_largest_difference_of_nothing_fails():
    with pytest.raises(MeasureError):
        model.largest_difference([])


# SAMPLE FILES
def write_rows(path, rows):
    path.write_text("".join(f"{n} {v1:.9e} {v2:.9e} {bit}\n"
                            for n, (v1, v2, bit) in enumerate(zip(rows["v1"], rows["v2"], rows["bits"]))))
    return path


def test_samples_read_back(tmp_path):
    rows = loop_rows(parameters(), 0.4, clocks=16)
    read = model.read_samples(write_rows(tmp_path / "samples.txt", rows), 16)
    assert np.allclose(read["v1"], rows["v1"], atol=1e-12)
    assert list(read["bits"]) == list(rows["bits"])


def test_truncated_samples_fail(tmp_path):
    rows = loop_rows(parameters(), 0.4, clocks=16)
    path = write_rows(tmp_path / "samples.txt", rows)
    with pytest.raises(MeasureError):
        model.read_samples(path, 32)


@pytest.mark.parametrize("line", ["3 1e-3 2e-3", "3 1e-3 2e-3 2", "3 1e-3 nan 1", "7 1e-3 2e-3 1"])
def test_garbled_samples_fail(tmp_path, line):
    rows = loop_rows(parameters(), 0.4, clocks=4)
    path = write_rows(tmp_path / "samples.txt", rows)
    lines = path.read_text().splitlines()
    lines[3] = line
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model.read_samples(path, 4)


# DECKS
def test_probes_follow_the_extracted_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B\nC1 xint1_t1p xint1_b1p 1p\n.ends\n")
    text = model.compose("benches/model_loop.sp", "header.spice", netlist, [("xin", 0.4)])
    assert "v(xcore.xint1_T1P)" in text and "xcore.xint1.T1P" not in text
    assert ".ic v(xcore.xint1_T1P)" in text
    assert text.rstrip().endswith(".param xin=0.4\n.end".rstrip())


def test_probes_stay_hierarchical_on_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt core A B\nXint1 A B int1\n.ends\n")
    text = model.compose("benches/model_loop.sp", "header.spice", netlist)
    assert "v(xcore.xint1.T1P)" in text


def test_modulator_deck_gets_the_samples(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* empty\n")
    text = model.compose("benches/modulator.sp", "header.spice", netlist, [("xin", -0.4)], samples=True)
    assert "samples.txt" in text and "save PH1D PH2D" in text
    assert text.index("samples.txt") < text.index("rusage")


@pytest.mark.parametrize("order", (1, -1))
def test_peak_is_the_mean_of_the_seeds_at_the_best_level(monkeypatch, order):
    """One lucky record at -9 dBFS must not carry the peak past a steadier -6 dBFS."""
    seeds = (11, 12)[::order]
    table = {(-9.0, 11): 80.0, (-9.0, 12): 70.0, (-6.0, 11): 76.5, (-6.0, 12): 75.5}
    monkeypatch.setattr(model, "sine_sndr",
                        lambda parameters, level, clocks, seed, band: (table[(level, seed)], None, None))
    means, (level, best) = model.sweep(parameters(), levels=(-9.0, -6.0), seeds=seeds)
    assert means == pytest.approx([75.0, 76.0])
    assert (level, best) == (-6.0, pytest.approx(76.0))


def test_sweep_seeds_differ():
    p = parameters(noise_int1=5e-6, noise_comparator=5e-4)
    rows = model.sweep_seeds(p, levels=(-6.0,), clocks=16384)
    assert len(rows[0]) == len(model.NOISE_SEEDS)
    assert len(set(rows[0])) == len(model.NOISE_SEEDS)


def test_sweep_tone_counts_its_third_harmonic():
    """A third harmonic 60 dB under the tone must hold the SNDR near 60 dB."""
    fclk, clocks = 5.12e6, model.SWEEP_CLOCKS
    fsig = spectrum.coherent_frequency(fclk, clocks, model.BAND, model.TONE_FRACTION)
    assert 3 * fsig < model.BAND
    phase = 2 * math.pi * fsig / fclk * np.arange(clocks)
    record = np.sin(phase) + 1e-3 * np.sin(3 * phase) + 1e-6 * np.random.default_rng(1).standard_normal(clocks)
    assert spectrum.sndr_db(record, fclk, fsig, model.BAND) == pytest.approx(60.0, abs=0.1)


def test_standard_error_of_the_seeds():
    assert model.standard_error([70.0, 71.0, 72.0, 73.0]) == pytest.approx(math.sqrt(5 / 3) / 2)
    with pytest.raises(MeasureError, match="two seeds"):
        model.standard_error([72.0])


def test_quick_seeds_are_the_first_of_the_bench_seeds():
    assert model.QUICK_SEEDS == model.NOISE_SEEDS[:4]
    assert len(set(model.NOISE_SEEDS)) == len(model.NOISE_SEEDS)


# PEAK, OVERLOAD AND DYNAMIC RANGE
SWEPT = (-40.0, -20.0, -3.0, -2.0, -1.0, 0.0, 1.0)


def test_peak_at_the_end_of_the_sweep_fails():
    with pytest.raises(MeasureError, match="last amplitude"):
        spectrum.peak(SWEPT, [42.0, 62.0, 79.0, 80.0, 81.0, 81.5, 82.0], turned=True)


def test_peak_inside_the_sweep_passes():
    assert spectrum.peak(SWEPT, [42.0, 62.0, 79.0, 80.0, 81.0, 80.0, 55.0], turned=True) == (-1.0, 81.0)


def test_stable_amplitude_and_dynamic_range_of_a_made_up_sweep():
    sndrs = [42.0, 62.0, 79.0, 80.0, 81.0, 77.0, 55.0]
    stable = spectrum.max_stable_amplitude(SWEPT, sndrs)
    assert stable == 0.0
    assert spectrum.dynamic_range(SWEPT, sndrs, stable) == pytest.approx(82.0)


def test_sweep_that_never_overloads_fails():
    with pytest.raises(MeasureError, match="overload"):
        spectrum.max_stable_amplitude(SWEPT, [42.0, 62.0, 79.0, 80.0, 81.0, 80.0, 78.0])


def test_dynamic_range_off_the_small_signal_slope_fails():
    with pytest.raises(MeasureError, match="per dB"):
        spectrum.dynamic_range(SWEPT, [50.0, 62.0, 79.0, 80.0, 81.0, 77.0, 55.0], 0.0)


def test_bench_sweep_reaches_past_full_scale():
    levels = model.SWEEP_DBFS
    assert list(levels) == sorted(levels) and levels[-1] >= 1.0
    assert all(later - earlier <= 0.5 for earlier, later in zip(levels, levels[1:]) if earlier >= -3.0)


def top_nodes_and_vectors(text):
    """Top-level node names of a composed deck, and the vectors its control blocks create."""
    netlist, control = text.lower().split("\n.control", 1)
    nodes, depth = set(), 0
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0][0] in "xrcvie":
            for word in words[1:]:
                if "=" in word or "(" in word or "{" in word:
                    break
                nodes.add(word)
    vectors = {line.split()[1] for line in control.splitlines() if line.split()[:1] == ["let"]}
    vectors |= {line.split()[2] for line in control.splitlines() if line.split()[:2] == ["meas", "tran"]}
    return nodes, vectors


@pytest.mark.parametrize("deck, samples", [("benches/modulator.sp", True), ("benches/model_loop.sp", False),
                                           ("benches/sine.sp", False)])
def test_no_vector_of_a_whole_modulator_deck_takes_a_node_name(deck, samples):
    # A vector named as a node replaces that node's voltage for every line after it.
    text = model.compose(deck, "header.spice", model.ROOT / "build/schematic/core.spice", samples=samples)
    nodes, vectors = top_nodes_and_vectors(text)
    assert {"dout", "vdd", "clk"} <= nodes
    assert vectors and not nodes & vectors
