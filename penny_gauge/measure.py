"""Figures from modulator bitstreams and bench logs."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np


class MeasureError(ValueError):
    pass


# BITSTREAMS
def read_bits(path, clocks):
    """Bits of a bitstream file, one 0 or 1 a line, exactly `clocks` of them."""
    text = pathlib.Path(path).read_text()
    bits = []
    for number, line in enumerate(text.splitlines(), start=1):
        word = line.strip()
        if word not in ("0", "1"):
            raise MeasureError(f"{path}:{number}: not a bit: {line!r}")
        bits.append(int(word))
    if len(bits) != clocks:
        raise MeasureError(f"{path}: {len(bits)} bits, expected {clocks}")
    return np.array(bits)


def density(bits):
    bits = np.asarray(bits)
    if bits.size == 0:
        raise MeasureError("empty bitstream")
    return float(bits.mean())


def sine_amplitude(samples, cycles_per_record):
    """Least-squares amplitude of the tone that fits `cycles_per_record` times in the record."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 4 or cycles_per_record <= 0:
        raise MeasureError("record too short for a sine fit")
    phase = 2 * math.pi * cycles_per_record * np.arange(samples.size) / samples.size
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(sine, cosine))


def sine_gain(bits, fclk, fsig, amplitude):
    """Fitted tone amplitude of the +-1 stream over the input amplitude (fraction of full scale)."""
    cycles = fsig * len(bits) / fclk
    if abs(cycles - round(cycles)) > 1e-6:
        raise MeasureError(f"{len(bits)} clocks hold {cycles:g} signal periods, not a whole number")
    return sine_amplitude(2 * np.asarray(bits) - 1, round(cycles)) / amplitude


# BENCH LOGS
FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(path):
    figures = {}
    for line in pathlib.Path(path).read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise MeasureError(f"{path}: unreadable figure line {line!r}") from None
    return figures


def worst(values, sense):
    """The worst of several values: the largest for a 'max' limit, the smallest for 'min'."""
    values = [float(value) for value in values]
    if not values or any(math.isnan(value) for value in values):
        raise MeasureError(f"no usable values: {values}")
    if sense == "max":
        return max(values)
    if sense == "min":
        return min(values)
    raise MeasureError(f"unknown sense {sense!r}")


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    one = commands.add_parser("density", help="ones density of a bitstream")
    one.add_argument("bitstream")
    one.add_argument("--clocks", type=int, required=True)

    two = commands.add_parser("sine", help="sine gain of a bitstream")
    two.add_argument("bitstream")
    two.add_argument("--clocks", type=int, required=True)
    two.add_argument("--fclk", type=float, required=True)
    two.add_argument("--fsig", type=float, required=True)
    two.add_argument("--amplitude", type=float, required=True)

    three = commands.add_parser("worst", help="worst of figures printed in a log")
    three.add_argument("log")
    three.add_argument("names", nargs="+")
    three.add_argument("--sense", choices=("max", "min"), required=True)
    three.add_argument("--as", dest="result", required=True)

    args = parser.parse_args(argv)
    try:
        if args.command == "density":
            print(f"density = {density(read_bits(args.bitstream, args.clocks)):.6f}")
        elif args.command == "sine":
            bits = read_bits(args.bitstream, args.clocks)
            print(f"gain = {sine_gain(bits, args.fclk, args.fsig, args.amplitude):.6f}")
        else:
            figures = read_figures(args.log)
            missing = [name for name in args.names if len(figures.get(name, [])) != 1]
            if missing:
                raise MeasureError(f"{args.log}: not printed exactly once: {', '.join(missing)}")
            values = [figures[name][0] for name in args.names]
            print(f"{args.result} = {worst(values, args.sense):.6g}")
    except (MeasureError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
