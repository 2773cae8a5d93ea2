"""First-integrator parameters fitted to v1 and d of every clock of a loop run."""

import argparse
import math
import pathlib
import sys

import numpy as np

from penny_gauge.measure import MeasureError

MIN_CLOCKS = 16


# SAMPLE FILES
def read_samples(path):
    """V_R and the columns x, v1 and bit of a sample file, one row per clock from clock 0.

    The first line is "vr = VALUE". Each further line holds the clock number, the differential
    input x during that clock, v1 at the end of the PH2 before it and the bit that int1 used in it.
    """
    lines = [line for line in pathlib.Path(path).read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    head = lines[0].split("=")
    if len(head) != 2 or head[0].strip() != "vr":
        raise MeasureError(f"{path}:1: expected 'vr = VALUE', got {lines[0]!r}")
    vr = _number(head[1], path, 1)
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != 4:
            raise MeasureError(f"{path}:{number}: expected clock, x, v1 and bit, got {line!r}")
        clock, x, v1, bit = (_number(word, path, number) for word in words)
        if clock != len(rows):
            raise MeasureError(f"{path}:{number}: clock {clock:g} out of order, expected {len(rows)}")
        if bit not in (0, 1):
            raise MeasureError(f"{path}:{number}: not a bit: {words[3]!r}")
        rows.append((x, v1, bit))
    if not rows:
        raise MeasureError(f"{path}: no clocks")
    x, v1, bits = (np.array(column) for column in zip(*rows))
    return vr, x, v1, bits.astype(int)


def _number(word, path, line):
    try:
        value = float(word)
    except ValueError:
        raise MeasureError(f"{path}:{line}: not a number: {word!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}:{line}: not finite: {word!r}")
    return value


# FIT
def fit(x, v1, bits, vr, skip=0):
    """alpha1, k1, k1_previous and beta1 of
    v1[n+1] - v1[n] = alpha1*(x[n] - k1*V_R*d[n] - k1_previous*V_R*d[n-1]) - (1 - beta1)*v1[n].

    d is +1 for a one and -1 for a zero. k1_previous is the share of the bit before, which a
    residue carried from one clock into the next would give. The first clock has no bit before it
    and the last row gives only v1, so both are left out, as are the first `skip` clocks.
    """
    x, v1, bits = (np.asarray(column, dtype=float) for column in (x, v1, bits))
    if not (len(x) == len(v1) == len(bits)):
        raise MeasureError("columns of unequal length")
    if vr <= 0:
        raise MeasureError(f"V_R must be positive, got {vr:g}")
    d = 2 * bits - 1
    step = (v1[2:] - v1[1:-1])[skip:]
    basis = np.column_stack([x[1:-1], -vr * d[1:-1], -vr * d[:-2], -v1[1:-1]])[skip:]
    if len(step) < MIN_CLOCKS:
        raise MeasureError(f"{len(step)} clocks to fit, at least {MIN_CLOCKS} needed")
    if np.all(d[1 + skip:-1] == d[1 + skip]):
        raise MeasureError("the bit never changes, so k1 cannot be told from alpha1")
    if np.linalg.matrix_rank(basis) < 4:
        raise MeasureError("x, d and v1 do not determine alpha1, k1 and beta1 (is x zero throughout?)")
    coefficients, *_ = np.linalg.lstsq(basis, step, rcond=None)
    alpha, feedback, previous, leak = coefficients
    if alpha <= 0:
        raise MeasureError(f"fitted alpha1 is {alpha:g}, not positive")
    if abs(previous) > 0.5 * abs(feedback):
        raise MeasureError("the bit before explains the step better than the bit of the clock: "
                           "the bit column is a clock off")
    residual = step - basis @ coefficients

    # k1 = feedback/alpha, with its standard error from the fit's covariance
    covariance = np.sum(residual ** 2) / (len(step) - 4) * np.linalg.inv(basis.T @ basis)
    gradient = np.array([-feedback / alpha ** 2, 1 / alpha, 0.0, 0.0])
    return {
        "alpha1": float(alpha),
        "k1": float(feedback / alpha),
        "k1_stderr": float(np.sqrt(gradient @ covariance @ gradient)),
        "k1_previous": float(previous / alpha),
        "beta1": float(1 - leak),
        "fit_residual_uv": float(1e6 * np.sqrt(np.mean(residual ** 2))),
        "fit_clocks": len(step),
    }


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("samples")
    parser.add_argument("--skip", type=int, default=0, help="clocks left out at the start")
    args = parser.parse_args(argv)
    try:
        vr, x, v1, bits = read_samples(args.samples)
        figures = fit(x, v1, bits, vr, args.skip)
    except (MeasureError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
