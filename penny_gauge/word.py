"""Figures of the decimated word on the behavioural model, through the decimator's twin."""

import argparse
import math
import resource
import sys

import numpy as np

from penny_gauge import decimator, model, spectrum
from penny_gauge.measure import MeasureError

FULL_SCALE = decimator.FULL_SCALE       # DATA of x = 1
RANGE = 2 * FULL_SCALE                  # full-scale range in codes, the base of every ppm figure

# SNDR OF DATA
# R = 128 gets the longer record because one seed's SNDR over 512 words there spreads over about 3 dB.
RECORD_WORDS = {0: 2048, 3: 512}        # by OSR code, for the modes with records of their own
LEAD_WORDS = 2                          # valid words dropped while the loop leaves its start
WORD_DBFS = (-20.0, -12.0, -9.0, -7.0, -6.0, -5.0, -4.0, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0)
READ_OSR = (1, 2)                       # read from the R = 1024 records over the same span

# DC TRANSFER
DC_OSR = 3
SETTLE_WORDS = 2
DC_WORDS = 16
INL_INPUTS = np.linspace(-0.5, 0.5, 41)
SLOPE_VOLTS = np.linspace(-1e-3, 1e-3, 21)

# CALIBRATION
CAL_OSR = 3
READ_WORDS = 16


def ratio(osr):
    return decimator.RATIOS[osr]


def band(parameters, osr):
    return parameters.fclk / ratio(osr) / 4


# SNDR OF DATA
def tone(parameters, osr):
    """A tone that fits the record of the mode `osr` exactly, at the model's fraction of its band."""
    word_rate = parameters.fclk / ratio(osr)
    return spectrum.coherent_frequency(word_rate, RECORD_WORDS[osr], band(parameters, osr), model.TONE_FRACTION)


def sine_bits(parameters, dbfs, osr, seed):
    clocks = (3 + LEAD_WORDS + RECORD_WORDS[osr]) * ratio(osr)
    phase = 2 * math.pi * tone(parameters, osr) / parameters.fclk * np.arange(1, clocks + 1)
    amplitude = parameters.vr * 10 ** (dbfs / 20)
    bits, _ = model.simulate(parameters, amplitude * np.sin(phase), seed=seed)
    return bits


def data_sndr(bits, parameters, osr, fsig):
    """SNDR of DATA over the last words of a record, which for READ_OSR span the R = 1024 record."""
    data = decimator.words(bits, osr)
    count = RECORD_WORDS[3] * ratio(3) // ratio(osr) if osr in READ_OSR else RECORD_WORDS[osr]
    if data.size < count:
        raise MeasureError(f"{data.size} words at R = {ratio(osr)}, expected at least {count}")
    word_rate = parameters.fclk / ratio(osr)
    return spectrum.sndr_db(data[-count:], word_rate, fsig, band(parameters, osr))


def sweep(parameters, levels=WORD_DBFS, seeds=model.QUICK_SEEDS):
    """Mean SNDR over the seeds at each level, by R: {R: [mean at each level]}."""
    table = {r: [[] for _ in levels] for r in (128, 256, 512, 1024)}
    for osr in RECORD_WORDS:
        r, fsig = ratio(osr), tone(parameters, osr)
        for index, level in enumerate(levels):
            for seed in seeds:
                bits = sine_bits(parameters, level, osr, seed)
                table[r][index].append(data_sndr(bits, parameters, osr, fsig))
                if osr == 3:
                    for other in READ_OSR:
                        table[ratio(other)][index].append(data_sndr(bits, parameters, other, fsig))
    return {r: [float(np.mean(row)) for row in rows] for r, rows in table.items()}


def peak(levels, means):
    """Level and SNDR of the best mean, which must lie inside the sweep."""
    level, best = spectrum.peak(levels, means, turned=True)
    if level == levels[0]:
        raise MeasureError(f"the SNDR peaks at the first level, {level:+.1f} dBFS")
    return level, best


# DC TRANSFER
def dc_data(parameters, volts, seed=model.NOISE_SEED):
    """Mean DATA over DC_WORDS whole words at R = 1024, after the loop settled, for each input (V)."""
    r = ratio(DC_OSR)
    clocks = (3 + SETTLE_WORDS + DC_WORDS) * r
    means = []
    for value in volts:
        bits, _ = model.simulate(parameters, np.full(clocks, value), seed=seed)
        data = decimator.words(bits, DC_OSR)[SETTLE_WORDS:]
        if data.size != DC_WORDS:
            raise MeasureError(f"{data.size} settled words at {value:g} V, expected {DC_WORDS}")
        means.append(data.mean())
    return np.array(means)


def dc_figures(parameters):
    """Gain, gain error, INL and the slope near zero from the DC transfer."""
    ideal = FULL_SCALE / parameters.vr
    volts = INL_INPUTS * parameters.vr
    data = dc_data(parameters, volts)
    gain, intercept = np.polyfit(volts, data, 1)
    error = data - (gain * volts + intercept)
    near = dc_data(parameters, SLOPE_VOLTS)
    slope = np.polyfit(SLOPE_VOLTS, near, 1)[0]
    return {"gain_codes_per_v": float(gain),
            "gain_error_pct": float(100 * (gain / ideal - 1)),
            "inl_ppm": float(1e6 * np.abs(error).max() / RANGE),
            "slope_zero_pct": float(100 * abs(slope / gain - 1)),
            "inputs": INL_INPUTS, "error_codes": error}


# OFFSET AFTER CALIBRATION
def calibrated_offset(parameters, seed=model.NOISE_SEED):
    """Input-referred DATA (V) at x = 0 after a calibration at R = 1024, mean of READ_WORDS valid words.

    TM and CAL rise on the first clock and fall on the clock after CAL_DONE. In the model TM is x = 0,
    so the input stays at 0 throughout.
    """
    r = ratio(CAL_OSR)
    limit = decimator.PD_WAIT + 11 * r
    bits, _ = model.simulate(parameters, np.zeros(limit + (4 + READ_WORDS) * r), seed=seed)
    unit = decimator.Decimator()
    cal, read = 1, []
    for clock, bit in enumerate(bits.tolist(), start=1):
        data, valid, done = unit.step(bit, CAL_OSR, cal, 0)
        if cal:
            if done:
                cal = 0
            elif clock >= limit:
                raise MeasureError(f"CAL_DONE still low {limit} clocks after CAL rose")
        elif valid:
            if not done:
                raise MeasureError("CAL_DONE fell after the calibration")
            read.append(data)
            if len(read) == READ_WORDS:
                return float(np.mean(read)) * parameters.vr / FULL_SCALE
    raise MeasureError(f"{len(read)} valid words after the calibration, expected {READ_WORDS}")


# FIGURES
def figures(parameters, levels=WORD_DBFS):
    """Every word figure, printable lines first, and the sweep and DC transfer behind them."""
    means = sweep(parameters, levels)
    peaks = {r: peak(levels, row) for r, row in means.items()}
    found = dc_figures(parameters)
    lines = []
    for r, row in means.items():
        for level, value in zip(levels, row):
            lines.append(f"word sweep R = {r}: {level:+.1f} dBFS gives {value:.2f} dB, "
                         f"mean of {len(model.QUICK_SEEDS)} seeds")
    for r, (level, best) in peaks.items():
        lines.append(f"word_sndr_r{r}_level_dbfs = {level:.1f}")
        lines.append(f"word_sndr_r{r}_db = {best:.2f}")
    lines.append(f"word_gain_codes_per_v = {found['gain_codes_per_v']:.6g}")
    lines.append(f"word_gain_error_pct = {found['gain_error_pct']:.3f}")
    lines.append(f"word_inl_ppm = {found['inl_ppm']:.2f}")
    lines.append(f"word_slope_zero_pct = {found['slope_zero_pct']:.3f}")
    return lines, means, found


def report(parameters):
    start = resource.getrusage(resource.RUSAGE_SELF)
    lines, _, _ = figures(parameters)
    end = resource.getrusage(resource.RUSAGE_SELF)
    print(f"note: DATA figures on the model through the twin, INL in ppm of the full-scale range "
          f"({RANGE} codes), DC inputs averaged over {DC_WORDS} words at R = {ratio(DC_OSR)}")
    for line in lines:
        print(line)
    print(f"word_cpu_s = {end.ru_utime + end.ru_stime - start.ru_utime - start.ru_stime:.1f}")


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", help="parameters.json of a model bench run")
    args = parser.parse_args(argv)
    try:
        report(model.load(args.parameters))
    except (MeasureError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
