import numpy as np
import pytest

from penny_gauge import loopfit
from penny_gauge.measure import MeasureError

VR = 0.6


def integrator_run(alpha, k1, beta, clocks=96, seed=5, k1_previous=0.0):
    """x, v1 and bits of the integrator equation driven by a random bit pattern."""
    rng = np.random.default_rng(seed)
    x = np.where(np.arange(clocks + 1) < clocks // 3, 0.0, 0.24)
    bits = (rng.random(clocks + 1) < 0.5 + x / (2 * VR)).astype(int)
    d = 2 * bits - 1
    v1 = np.zeros(clocks + 1)
    for n in range(clocks):
        before = d[n - 1] if n > 0 else 0
        v1[n + 1] = beta * v1[n] + alpha * (x[n] - k1 * VR * d[n] - k1_previous * VR * before)
    return x, v1, bits


def write_samples(path, x, v1, bits, vr=VR):
    rows = [f"vr = {vr}"] + [f"{n} {x[n]:.17g} {v1[n]:.17g} {bits[n]}" for n in range(len(x))]
    path.write_text("\n".join(rows) + "\n")
    return path


# KNOWN ANSWER
def test_fit_recovers_the_equation():
    figures = loopfit.fit(*integrator_run(0.0068, 1.025, 0.9925), VR)
    assert figures["alpha1"] == pytest.approx(0.0068, rel=1e-9)
    assert figures["k1"] == pytest.approx(1.025, rel=1e-9)
    assert figures["beta1"] == pytest.approx(0.9925, rel=1e-9)
    assert figures["fit_residual_uv"] < 1e-6


def test_fit_recovers_a_previous_bit_term():
    figures = loopfit.fit(*integrator_run(0.0080, 1.009, 0.992, k1_previous=-0.018), VR)
    assert figures["k1"] == pytest.approx(1.009, rel=1e-9)
    assert figures["k1_previous"] == pytest.approx(-0.018, rel=1e-6)
    assert figures["beta1"] == pytest.approx(0.992, rel=1e-9)
    assert loopfit.fit(*integrator_run(0.0080, 1.009, 0.992), VR)["k1_previous"] == pytest.approx(0, abs=1e-9)


def test_fit_tells_k1_apart_from_one():
    low = loopfit.fit(*integrator_run(0.0068, 1.0, 0.9932), VR)["k1"]
    high = loopfit.fit(*integrator_run(0.0068, 1.02, 0.9932), VR)["k1"]
    assert high - low == pytest.approx(0.02, abs=1e-9)


def test_standard_error_covers_noisy_run():
    x, v1, bits = integrator_run(0.0068, 1.025, 0.9925)
    noisy = v1 + np.random.default_rng(11).normal(0, 5e-6, v1.size)
    figures = loopfit.fit(x, noisy, bits, VR)
    assert 0 < figures["k1_stderr"] < 0.01
    assert abs(figures["k1"] - 1.025) < 4 * figures["k1_stderr"]


def test_swapped_bit_sense_gives_negative_k1():
    x, v1, bits = integrator_run(0.0068, 1.025, 0.9925)
    assert loopfit.fit(x, v1, 1 - bits, VR)["k1"] == pytest.approx(-1.025, rel=1e-9)


def test_bit_of_the_wrong_clock_is_caught():
    x, v1, bits = integrator_run(0.0068, 1.025, 0.9925)
    with pytest.raises(MeasureError):
        loopfit.fit(x, v1, np.roll(bits, 1), VR)


def test_file_round_trip(tmp_path):
    path = write_samples(tmp_path / "v1d.txt", *integrator_run(0.009, 1.01, 0.99))
    assert loopfit.main([str(path)]) == 0
    vr, x, v1, bits = loopfit.read_samples(path)
    assert vr == VR
    assert loopfit.fit(x, v1, bits, vr)["k1"] == pytest.approx(1.01, rel=1e-9)


# INPUTS THAT MUST FAIL
def test_missing_file_fails(tmp_path):
    assert loopfit.main([str(tmp_path / "none.txt")]) == 1


@pytest.mark.parametrize("text", [
    "",
    "0 0 0 1\n1 0 0 0\n",
    "vr = 0.6\n",
    "vr = 0.6\n0 0.24 0.001\n",
    "vr = 0.6\n0 0.24 0.001 2\n",
    "vr = 0.6\n0 0.24 nan 1\n",
    "vr = 0.6\n0 0.24 0.001 1\n2 0.24 0.002 0\n",
])
def test_garbled_file_fails(tmp_path, text):
    path = tmp_path / "v1d.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        loopfit.read_samples(path)


def test_truncated_run_fails():
    x, v1, bits = integrator_run(0.0068, 1.025, 0.9925)
    with pytest.raises(MeasureError):
        loopfit.fit(x[:10], v1[:10], bits[:10], VR)


def test_zero_input_fails():
    x, v1, bits = integrator_run(0.0068, 1.025, 0.9925)
    with pytest.raises(MeasureError):
        loopfit.fit(np.zeros_like(x), v1, bits, VR)


def test_constant_bit_fails():
    x, v1, bits = integrator_run(0.0068, 1.025, 0.9925)
    with pytest.raises(MeasureError):
        loopfit.fit(x, v1, np.ones_like(bits), VR)
