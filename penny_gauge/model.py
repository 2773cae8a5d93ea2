"""Behavioural model of the modulator, its fits to block benches and the model and agreement commands."""

import argparse
import dataclasses
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import time

import numpy as np
from scipy.optimize import curve_fit

from penny_gauge import int1charge, pair, spectrum
from penny_gauge.measure import MeasureError, read_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
BOLTZMANN = 1.380649e-23
NOISE_SEED = 20261223
# The peak SNDR is the mean over these records, so that one lucky noise record cannot carry it. One
# record scatters by about 0.6 dB, and 64 keep the standard error of the mean near 0.07 dB, under the
# 0.1 dB that the margin of the 72 dB row at ss allows. The word's figures and the sweeps outside
# sign-off take the first four.
NOISE_SEEDS = tuple(range(NOISE_SEED, NOISE_SEED + 64))
QUICK_SEEDS = NOISE_SEEDS[:4]
BAND = 10e3
# The tone sits at 0.3 of the band, so that its second and third harmonics fall inside the band and
# count as distortion. At half the band both lie outside and the SNDR is in effect an SNR.
TONE_FRACTION = 0.3
SWEEP_CLOCKS = 65536
SWEEP_DBFS = (-40.0, -20.0, -12.0, -10.0, -9.0, -8.0, -7.5, -7.0, -6.5, -6.0, -5.5, -5.0, -4.5, -4.0,
              -3.5, -3.0, -2.5, -2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0)
AGREEMENT_INPUTS = (-0.4, 0.0, 0.4)
AGREEMENT_CLOCKS = 256
NOISE_SOURCES = ("int1", "int2", "comparator")


# PARAMETERS
@dataclasses.dataclass
class Parameters:
    alpha1: float
    beta1: float
    k1: float
    alpha2: float
    beta2: float
    k2: float
    g2: float                           # G2 small-signal gain
    v_limit: float                      # V_L of g(v) = G2*V_L*tanh(v/V_L)
    vr: float = 0.6                     # VREFP - VREFN
    offset_g2: float = 0.0              # o_G2, at G2's input (V)
    offset_comparator: float = 0.0      # o_c, at the comparator input (V)
    noise_int1: float = 0.0             # rms of e1 a clock (V)
    noise_int2: float = 0.0             # rms of e2 a clock (V)
    noise_comparator: float = 0.0       # rms of e_c a decision (V)
    fclk: float = 5.12e6
    # alpha1(x, d) = alpha1*(1 + level + slope*x + curve*x^2 + cubic*x^3), x in full scale, for d = 1 and d = 0
    alpha1_level_one: float = 0.0
    alpha1_slope_one: float = 0.0
    alpha1_curve_one: float = 0.0
    alpha1_cubic_one: float = 0.0
    alpha1_level_zero: float = 0.0
    alpha1_slope_zero: float = 0.0
    alpha1_curve_zero: float = 0.0
    alpha1_cubic_zero: float = 0.0

    def scaled(self, alpha=1.0, g2=None, k2=None):
        """A copy with both alphas scaled (beta follows as 1 - alpha moves), G2 or k2 replaced."""
        return dataclasses.replace(
            self,
            alpha1=self.alpha1 * alpha, beta1=1 - (1 - self.beta1) * alpha,
            alpha2=self.alpha2 * alpha, beta2=1 - (1 - self.beta2) * alpha,
            g2=self.g2 if g2 is None else g2, k2=self.k2 if k2 is None else k2)

    def quiet(self, keep=()):
        """A copy with every noise source off except those named in `keep`."""
        return dataclasses.replace(
            self,
            noise_int1=self.noise_int1 if "int1" in keep else 0.0,
            noise_int2=self.noise_int2 if "int2" in keep else 0.0,
            noise_comparator=self.noise_comparator if "comparator" in keep else 0.0)


# LOOP
def simulate(parameters, x, start_bit=1, v1_start=0.0, v2_start=0.0, seed=NOISE_SEED):
    """Bits d[1..N] and v2[1..N] of the loop for the differential input x[1..N] (V).

    The run starts as the transistor runs do: in phase 2 of clock 0 with v1 = v1_start, the stored
    bit d[0] = start_bit on int2's feedback, and v2 = v2_start before that phase. int1 sees the bit
    decided one clock earlier and int2 the present one.
    """
    p = parameters
    x = np.asarray(x, dtype=float)
    clocks = x.size
    rng = np.random.default_rng(seed)
    e1 = rng.standard_normal(clocks) * p.noise_int1
    e2 = rng.standard_normal(clocks + 1) * p.noise_int2
    ec = rng.standard_normal(clocks) * p.noise_comparator
    feedback1 = p.k1 * p.vr
    feedback2 = p.k2 * p.vr
    gain = p.g2 * p.v_limit
    tanh = math.tanh

    # int1 gain and leak for each bit
    # The leak moves with alpha1(x, d) as 1 - beta1 does with alpha1. With every coefficient at zero
    # both lists hold exactly beta1 and alpha1*(x - k1*V_R*d), so old parameters give the same bits.
    fraction = x / p.vr
    int1 = {}
    for level, (offset, slope, curve, cubic) in (
            (1.0, (p.alpha1_level_one, p.alpha1_slope_one, p.alpha1_curve_one, p.alpha1_cubic_one)),
            (-1.0, (p.alpha1_level_zero, p.alpha1_slope_zero, p.alpha1_curve_zero, p.alpha1_cubic_zero))):
        change = offset + fraction * (slope + fraction * (curve + fraction * cubic))
        beta = p.beta1 - (1 - p.beta1) * change
        drive = p.alpha1 * (1 + change) * (x - feedback1 * level)
        int1[level] = (beta.tolist(), drive.tolist())
    beta_one, drive_one = int1[1.0]
    beta_zero, drive_zero = int1[-1.0]

    # The loop runs on plain floats, which give the same doubles as NumPy scalars in about half the time
    e1, e2, ec = e1.tolist(), e2.tolist(), ec.tolist()
    beta2, alpha2, offset_g2, v_limit, offset_comparator = (
        p.beta2, p.alpha2, p.offset_g2, p.v_limit, p.offset_comparator)
    signs = [0.0] * clocks
    v2_trace = [0.0] * clocks
    sign_previous = 1.0 if start_bit else -1.0
    v1 = v1_start
    v2 = beta2 * v2_start + alpha2 * (
        gain * tanh((v1 + offset_g2) / v_limit) - feedback2 * sign_previous) + e2[clocks]
    for n in range(clocks):
        sign = 1.0 if v2 + offset_comparator + ec[n] > 0 else -1.0
        if sign_previous > 0:
            v1 = beta_one[n] * v1 + drive_one[n] + e1[n]
        else:
            v1 = beta_zero[n] * v1 + drive_zero[n] + e1[n]
        v2 = beta2 * v2 + alpha2 * (gain * tanh((v1 + offset_g2) / v_limit) - feedback2 * sign) + e2[n]
        signs[n] = sign
        v2_trace[n] = v2
        sign_previous = sign
    return (np.array(signs) > 0).astype(np.int8), np.array(v2_trace)


def comparator_gain(bits, v2):
    """G_comp = rms(d)/rms(v2), with d as +-1 (1/V)."""
    levels = spectrum.bits_to_levels(bits)
    return float(np.sqrt(np.mean(levels ** 2)) / np.sqrt(np.mean(np.asarray(v2) ** 2)))


def density(parameters, xin, clocks=AGREEMENT_CLOCKS, start_bit=1):
    """Ones density at a DC input xin (fraction of full scale) over `clocks` from the defined start."""
    bits, _ = simulate(parameters, np.full(clocks, xin * parameters.vr), start_bit)
    return float(bits.mean())


def sine_sndr(parameters, dbfs, clocks=SWEEP_CLOCKS, seed=NOISE_SEED, band=BAND):
    fsig = spectrum.coherent_frequency(parameters.fclk, clocks, band, TONE_FRACTION)
    amplitude = parameters.vr * 10 ** (dbfs / 20)
    phase = 2 * math.pi * fsig / parameters.fclk * np.arange(1, clocks + 1)
    bits, v2 = simulate(parameters, amplitude * np.sin(phase), seed=seed)
    return spectrum.sndr_db(spectrum.bits_to_levels(bits), parameters.fclk, fsig, band), bits, v2


def sweep_seeds(parameters, levels=SWEEP_DBFS, clocks=SWEEP_CLOCKS, band=BAND, seeds=NOISE_SEEDS):
    """SNDR of every noise seed at each input level (dBFS), a row a level."""
    return [[sine_sndr(parameters, level, clocks, seed=seed, band=band)[0] for seed in seeds]
            for level in levels]


def sweep(parameters, levels=SWEEP_DBFS, clocks=SWEEP_CLOCKS, band=BAND, seeds=NOISE_SEEDS):
    """Mean SNDR over the seeds at each input level (dBFS), and the peak of those means."""
    means = [float(np.mean(row)) for row in sweep_seeds(parameters, levels, clocks, band, seeds)]
    return means, spectrum.peak(levels, means)


def standard_error(values):
    """Standard error of the mean of the seeds' SNDRs (dB)."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a standard error needs two seeds or more")
    return float(values.std(ddof=1) / math.sqrt(values.size))


# NOISE ESTIMATES
def thermal(kelvin, resistance):
    return 4 * BOLTZMANN * kelvin * resistance


def int1_noise_psd(branch_psd, r1, kelvin):
    """Differential noise density of the R1 branch at the C1 top plates (V^2/Hz).

    ngspice leaves the res_xhigh_po body noiseless, so 4kT*R1 of each side is added to what
    .noise gave for the switches and the mux.
    """
    return branch_psd + 2 * thermal(kelvin, r1)


def g2_noise_psd(input_psd, branch_psd, r2, g2, kelvin):
    """G2's own noise density at its input (V^2/Hz), with both R2 bodies added."""
    return max(input_psd - branch_psd, 0.0) + 2 * thermal(kelvin, r2) / g2 ** 2


def sampled_rms(psd, window):
    """rms of white noise of one-sided density `psd` averaged over `window` seconds."""
    return math.sqrt(psd / (2 * window))


def int1_noise(alpha1, branch_psd, r1, kelvin, window):
    """rms of e1 a clock: the R1 branch's noise current integrated on C1 for `window` seconds."""
    return alpha1 * sampled_rms(int1_noise_psd(branch_psd, r1, kelvin), window)


# FITS
def fit_g2(vin, vout):
    """G2, V_L and the input offset of vout = G2*V_L*tanh((vin + o)/V_L).

    G2 and the offset come from the points within 20 mV of zero, where the loop works, and V_L
    from the whole sweep, because the pair compresses somewhat harder than tanh.
    """
    vin, vout = np.asarray(vin, dtype=float), np.asarray(vout, dtype=float)
    near = np.abs(vin) <= 0.02
    if vin.size != vout.size or near.sum() < 5 or vin.max() < 0.1 or vin.min() > -0.1:
        raise MeasureError(f"G2 sweep of {vin.size} points does not reach +-0.1 V with 5 points near zero")
    cubic = np.polynomial.Polynomial.fit(vin[near], vout[near], 3).convert()
    roots = [root.real for root in cubic.roots() if abs(root.imag) < 1e-12 and abs(root.real) <= 0.02]
    if not roots:
        raise MeasureError("G2's output does not cross zero within 20 mV of zero input")
    offset = -min(roots, key=abs)
    gain = float(cubic.deriv()(-offset))
    if gain <= 0:
        raise MeasureError(f"G2 gain at zero output is {gain:g}, not positive")

    def curve(v, limit):
        return gain * limit * np.tanh((v + offset) / limit)

    start = (vout.max() - vout.min()) / (2 * gain)
    try:
        (limit,), _ = curve_fit(curve, vin, vout, p0=(start,), maxfev=20000)
    except RuntimeError as error:
        raise MeasureError(f"G2 compression fit failed: {error}") from None
    residual = vout - curve(vin, limit)
    return {"g2": gain, "v_limit": float(abs(limit)), "offset_g2": float(offset),
            "g2_fit_residual_mv": float(1e3 * np.sqrt(np.mean(residual ** 2)))}


def _levels(bits):
    return spectrum.bits_to_levels(np.asarray(bits, dtype=int))


def _inputs(run):
    """x of every row of a run, whose "x" is one input or one a row."""
    x = np.asarray(run["x"], dtype=float)
    if x.ndim and x.shape != run["v1"].shape:
        raise MeasureError(f"{x.size} inputs for a run of {run['v1'].size} rows")
    return np.broadcast_to(x, run["v1"].shape)


def fit_int1(runs, vr):
    """alpha1, k1 and beta1 from rows n >= 2 of every run.

    The loop's previous-bit term is folded into k1, because the model has none.
    """
    rows, steps = [], []
    for run in runs:
        v1, d = run["v1"], _levels(run["bits"])
        x = _inputs(run)
        rows.append(np.column_stack([x[2:], -vr * d[1:-1], -vr * d[:-2], -v1[1:-1]]))
        steps.append(v1[2:] - v1[1:-1])
    basis, step = np.vstack(rows), np.concatenate(steps)
    if np.linalg.matrix_rank(basis) < 4:
        raise MeasureError("the runs do not determine alpha1, k1 and beta1")
    (alpha, feedback, previous, leak), *_ = np.linalg.lstsq(basis, step, rcond=None)
    if alpha <= 0:
        raise MeasureError(f"fitted alpha1 is {alpha:g}, not positive")
    residual = step - basis @ np.array([alpha, feedback, previous, leak])
    return {"alpha1": float(alpha), "k1": float((feedback + previous) / alpha),
            "k1_previous": float(previous / alpha), "beta1": float(1 - leak),
            "int1_fit_residual_uv": float(1e6 * np.sqrt(np.mean(residual ** 2)))}


def fit_int2(runs, vr, g2, v_limit, offset_g2):
    """alpha2, k2, beta2 and the in-loop G2 offset from rows n >= 2 of every run.

    G2's input is the sampled v1 through the swept G2 curve, so alpha2 carries the in-loop share of
    G2's gain, and the constant term becomes an offset at G2's input. The bit before enters as well,
    because G2's output node keeps part of the last C2 top-plate level through phase 1 and shares it
    with C2 at the next S3 closing. Its share is folded into k2, as for k1. Runs at several inputs,
    or a run whose input steps, also get a column for x, which the DC level of v2 follows slightly
    (about 0.6 % of x at tt) and which would otherwise pull beta2 above 1. The model leaves that
    term out.
    """
    several = np.unique(np.concatenate([_inputs(run)[2:] for run in runs])).size > 1
    rows, steps = [], []
    for run in runs:
        v1, v2, d = run["v1"], run["v2"], _levels(run["bits"])
        shaped = v_limit * np.tanh((v1[2:] + offset_g2) / v_limit)
        columns = [shaped, -vr * d[2:], -vr * d[1:-1], -v2[1:-1], np.ones(v1.size - 2)]
        rows.append(np.column_stack(columns + [_inputs(run)[2:]] * several))
        steps.append(v2[2:] - v2[1:-1])
    basis, step = np.vstack(rows), np.concatenate(steps)
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise MeasureError("the runs do not determine alpha2, k2 and beta2")
    coefficients, *_ = np.linalg.lstsq(basis, step, rcond=None)
    through, feedback, previous, leak, constant = coefficients[:5]
    if through <= 0:
        raise MeasureError(f"fitted alpha2*G2 is {through:g}, not positive")
    if abs(previous) > 0.5 * abs(feedback):
        raise MeasureError("the bit before explains the v2 step better than the present bit: "
                           "the bit column is a clock off")
    alpha2 = through / g2
    residual = step - basis @ coefficients
    return {"alpha2": float(alpha2), "k2": float((feedback + previous) / alpha2),
            "k2_previous": float(previous / alpha2), "beta2": float(1 - leak),
            "offset_g2": float(offset_g2 + constant / through),
            "int2_fit_residual_uv": float(1e6 * np.sqrt(np.mean(residual ** 2)))}


# FILES WRITTEN BY THE DECKS
def read_samples(path, clocks):
    """Columns v1, v2 and bit of a sample file, rows for clocks 0 to `clocks`."""
    rows = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 4:
            raise MeasureError(f"{path}:{number}: expected clock, v1, v2 and bit, got {line!r}")
        try:
            clock, v1, v2, bit = (float(word) for word in words)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
        if clock != len(rows) or bit not in (0, 1) or not (math.isfinite(v1) and math.isfinite(v2)):
            raise MeasureError(f"{path}:{number}: unexpected row {line!r}")
        rows.append((v1, v2, int(bit)))
    if len(rows) != clocks + 1:
        raise MeasureError(f"{path}: {len(rows)} rows, expected {clocks + 1}")
    v1, v2, bits = (np.array(column) for column in zip(*rows))
    return {"v1": v1, "v2": v2, "bits": bits.astype(int)}


def read_sweep(path):
    """The two columns that wrdata wrote for a DC sweep."""
    values = []
    for number, line in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            values.append([float(word) for word in words[:2]])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
    if not values:
        raise MeasureError(f"{path}: empty")
    sweep_in, sweep_out = np.array(values).T
    return sweep_in, sweep_out


def figure(figures, name, log):
    values = figures.get(name, [])
    if len(values) != 1 or not math.isfinite(values[0]):
        raise MeasureError(f"{log}: {name} not printed exactly once as a number")
    return values[0]


# DECKS
CORE_PROBE = re.compile(r"\b(xcore)\.(xint1|xg2|xbias)\.(\w+)", re.IGNORECASE)
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"


def extracted(netlist_text):
    """Whether the core in a netlist is the flat extraction, whose inner nets are named x1_n."""
    return re.search(r"\bxint1_t1p\b", netlist_text, re.IGNORECASE) is not None


def compose(deck, header, netlist, overrides=(), samples=False):
    """A runnable deck from a bench deck, signoff's header and the cells' netlist.

    The project's own includes are copied in, so that the probes and .ic lines inside them are
    renamed with the rest when the core is an extraction.
    """
    lines = (ROOT / deck).read_text().splitlines()
    flat = extracted(pathlib.Path(netlist).read_text())
    snippet = (ROOT / "benches/model_samples.spice").read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    inserted = False
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            if words[1] == "benches/model_samples.spice":
                out += snippet
                inserted = True
            elif words[1] != "spice/core.spice":
                out += (ROOT / words[1]).read_text().splitlines()
            continue
        if samples and not inserted and words[:1] == ["rusage"]:
            out += snippet
            inserted = True
        if words and words[0].lower() == ".end":
            break
        out.append(line)
        if samples and words == ["set", "num_threads=1"]:
            out.append("save PH1D PH2D")
    if samples and not inserted:
        raise MeasureError(f"{deck}: no place for the per-clock samples")
    out += [f".param {name}={value}" for name, value in overrides]
    out.append(".end")
    text = "\n".join(out) + "\n"
    if flat:
        text = CORE_PROBE.sub(lambda match: f"{match[1]}.{match[2]}_{match[3]}", text)
    return text


def run_decks(jobs, limit):
    """Run each (folder, deck text) in its own ngspice, at most `limit` at once (0: all)."""
    pending = list(jobs)
    running, failed = [], []
    while pending or running:
        while pending and (limit <= 0 or len(running) < limit):
            folder, text = pending.pop(0)
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "run.sp").write_text(text)
            (folder / ".spiceinit").write_text(SPICEINIT)
            with open(folder / "run.log", "w") as log:
                running.append((folder, subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder,
                                                         stdout=log, stderr=subprocess.STDOUT)))
        done = [(folder, process) for folder, process in running if process.poll() is not None]
        if not done:
            time.sleep(0.2)
            continue
        for folder, process in done:
            running.remove((folder, process))
            errors = [line for line in (folder / "run.log").read_text(errors="replace").splitlines()
                      if line.lstrip().lower().startswith("error")]
            if process.returncode != 0 or errors:
                failed.append(f"{folder.name}: exit {process.returncode}"
                              + (f", {errors[0].strip()}" if errors else ""))
    if failed:
        raise MeasureError("simulation failed: " + "; ".join(failed))


def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
                os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set: run this through signoff") from None


def corner_params():
    return {"vr": float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"]),
            "fclk": float(os.environ["SIGNOFF_FCLK"])}


# MODEL BENCH
LOOP_X = (0.4, -0.4)                    # input up to LOOP_STEP, and after it
LOOP_CLOCKS = 128
LOOP_STEP = 64


def loop_inputs(vr):
    """x of every row of the loop run (V), row 0 being the start."""
    rows = np.arange(LOOP_CLOCKS + 1)
    return vr * np.where(rows <= LOOP_STEP, LOOP_X[0], LOOP_X[1])


def fit_corner(folder, vr):
    """Parameters from the model bench's four runs in `folder`, and the figures behind them."""
    logs = {name: read_figures(folder / name / "run.log")
            for name in ("loop", "g2", "comparator_noise", "comparator_offset")}
    found = {}
    found.update(fit_g2(*read_sweep(folder / "g2" / "g2_sweep.txt")))
    loop = read_samples(folder / "loop" / "samples.txt", LOOP_CLOCKS)
    loop["x"] = loop_inputs(vr)
    found.update(fit_int1([loop], vr))
    found.update(fit_int2([loop], vr, found["g2"], found["v_limit"], found["offset_g2"]))
    charge, found["int1_charge_lines"] = int1charge.fit(folder)
    found.update(charge)
    found["offset_comparator"] = 1e-3 * figure(logs["comparator_offset"], "offset_mv", "comparator_offset")

    # noise estimates
    loop_log, g2_log, pair_log = logs["loop"], logs["g2"], logs["comparator_noise"]
    kelvin = figure(g2_log, "kelvin", "g2")
    r1, r2 = figure(g2_log, "r1_ohm", "g2"), figure(g2_log, "r2_ohm", "g2")
    window1 = 1e-9 * figure(loop_log, "ph1d_width_ns", "loop")
    window2 = 1e-9 * figure(loop_log, "ph2d_width_ns", "loop")
    window_comparator = 1e-9 * figure(pair_log, "integration_ns", "comparator_noise")
    branch_psd = figure(g2_log, "r1_branch_psd", "g2")
    psd_g2 = g2_noise_psd(figure(g2_log, "g2_input_psd", "g2"), branch_psd, r2, found["g2"], kelvin)
    found["noise_int1"] = int1_noise(found["alpha1"], branch_psd, r1, kelvin, window1)
    if found["noise_int1"] < math.sqrt(0.9) * found["alpha1"] * sampled_rms(2 * thermal(kelvin, r1), window1):
        raise MeasureError("the R1 branch noise is below 0.9 x 4kT*R1 a side")
    found["noise_int2"] = found["alpha2"] * found["g2"] * sampled_rms(psd_g2, window2)
    found["noise_comparator"] = sampled_rms(figure(pair_log, "pair_input_psd", "comparator_noise"),
                                            window_comparator)
    found.update(r1_ohm=r1, r2_ohm=r2, kelvin=kelvin, t_int1_ns=1e9 * window1, t_int2_ns=1e9 * window2,
                 t_comparator_ns=1e9 * window_comparator)
    names = {field.name for field in dataclasses.fields(Parameters)}
    parameters = Parameters(**{name: value for name, value in found.items() if name in names}, vr=vr)
    return parameters, found


def comparator_noise_deck(header, netlist):
    """The pair noise deck, with the pair and tail copied from the comparator in `netlist`."""
    lines = compose("benches/model_comparator.sp", header, netlist).splitlines()
    cells = pathlib.Path(netlist).read_text()
    text = "\n".join(lines[:-1] + pair.copy_lines(cells) + lines[-1:]) + "\n"
    pair.check_copy(cells, text)
    return text


def bench(limit):
    folder, header, netlist = environment()
    corner = corner_params()
    decks = [("loop", "benches/model_loop.sp",
              [("xin", LOOP_X[0]), ("xstep", LOOP_X[1]), ("step_clock", LOOP_STEP)]),
             ("g2", "benches/model_g2.sp", []),
             ("comparator_offset", "benches/comparator_offset.sp", [])]
    jobs = [(folder / name, compose(deck, header, netlist, overrides)) for name, deck, overrides in decks]
    jobs.append((folder / "comparator_noise", comparator_noise_deck(header, netlist)))
    jobs += int1charge.jobs(folder, header, netlist)
    run_decks(jobs, limit)
    parameters, found = fit_corner(folder, corner["vr"])
    parameters.fclk = corner["fclk"]
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(parameters), indent=2) + "\n")

    # fitted parameters
    for name in ("alpha1", "beta1", "k1", "k1_previous", "alpha2", "beta2", "k2", "k2_previous", "g2", "v_limit"):
        print(f"{name} = {found[name]:.6g}")
    print(f"offset_g2_mv = {1e3 * parameters.offset_g2:.4g}")
    print(f"offset_comparator_mv = {1e3 * parameters.offset_comparator:.4g}")
    for line in found["int1_charge_lines"]:
        print(line)
    for name in ("int1_fit_residual_uv", "int2_fit_residual_uv", "g2_fit_residual_mv",
                 "r1_ohm", "r2_ohm", "t_int1_ns", "t_int2_ns", "t_comparator_ns"):
        print(f"{name} = {found[name]:.6g}")
    print("note: every noise figure and the SNDR are estimates from .noise, with 4kT*R added for "
          "each poly resistor body, which ngspice leaves noiseless")
    print(f"noise_int1_estimate_uv = {1e6 * parameters.noise_int1:.4g}")
    print(f"noise_int2_estimate_uv = {1e6 * parameters.noise_int2:.4g}")
    print(f"noise_comparator_estimate_uv = {1e6 * parameters.noise_comparator:.4g}")

    sweep_report(parameters)

    # decimated word (word imports this module)
    from penny_gauge import word
    word.report(parameters)


def sweep_report(parameters):
    """The amplitude sweep with its peak, maximum stable amplitude and dynamic range, as printed figures."""
    table = sweep_seeds(parameters)
    means = [float(np.mean(row)) for row in table]
    for swept, value in zip(SWEEP_DBFS, means):
        print(f"sweep: {swept:+.1f} dBFS gives {value:.2f} dB, mean of {len(NOISE_SEEDS)} seeds")
    level, best = spectrum.peak(SWEEP_DBFS, means, turned=True)
    at_peak = table[SWEEP_DBFS.index(level)]
    for seed, value in zip(NOISE_SEEDS, at_peak):
        print(f"at {level:+.1f} dBFS, seed {seed}: {value:.2f} dB")
    stable = spectrum.max_stable_amplitude(SWEEP_DBFS, means)
    _, bits, v2 = sine_sndr(parameters, level)
    print(f"comparator_gain_per_v = {comparator_gain(bits, v2):.4g}")
    print(f"sndr_tone_hz = {spectrum.coherent_frequency(parameters.fclk, SWEEP_CLOCKS, BAND, TONE_FRACTION):.1f}")
    print(f"sndr_peak_level_dbfs = {level:.1f}")
    print(f"sndr_peak_db = {best:.2f}")
    print(f"sndr_peak_standard_error_db = {standard_error(at_peak):.3f}")
    print(f"max_stable_dbfs = {stable:.1f}")
    print(f"dynamic_range_db = {spectrum.dynamic_range(SWEEP_DBFS, means, stable):.2f}")


# AGREEMENT BENCH
def largest_difference(pairs):
    """Largest |transistor - model| over (transistor, model) density pairs."""
    differences = [abs(float(measured) - float(modelled)) for measured, modelled in pairs]
    if not differences or any(math.isnan(value) for value in differences):
        raise MeasureError(f"no usable density pairs: {pairs}")
    return max(differences)


def agreement(limit):
    folder, header, netlist = environment()
    corner = corner_params()
    vr = corner["vr"]
    decks = [(f"x{xin:+.1f}", "benches/modulator.sp", [("xin", xin)], True) for xin in AGREEMENT_INPUTS]
    decks += [("g2", "benches/model_g2.sp", [], False),
              ("comparator_offset", "benches/comparator_offset.sp", [], False)]
    run_decks([(folder / name, compose(deck, header, netlist, overrides, samples))
               for name, deck, overrides, samples in decks], limit)

    runs, transistor = [], []
    for xin in AGREEMENT_INPUTS:
        run_folder = folder / f"x{xin:+.1f}"
        run = read_samples(run_folder / "samples.txt", AGREEMENT_CLOCKS)
        stream = [line.strip() for line in (run_folder / "bitstream.txt").read_text().splitlines()]
        if len(stream) != AGREEMENT_CLOCKS or any(bit not in ("0", "1") for bit in stream):
            raise MeasureError(f"{run_folder}/bitstream.txt: not {AGREEMENT_CLOCKS} bits")
        run["x"] = xin * vr
        runs.append(run)
        transistor.append(sum(bit == "1" for bit in stream) / AGREEMENT_CLOCKS)

    found = fit_g2(*read_sweep(folder / "g2" / "g2_sweep.txt"))
    found.update(fit_int1(runs, vr))
    found.update(fit_int2(runs, vr, found["g2"], found["v_limit"], found["offset_g2"]))
    offset_c = 1e-3 * figure(read_figures(folder / "comparator_offset" / "run.log"), "offset_mv",
                             "comparator_offset")
    names = {field.name for field in dataclasses.fields(Parameters)}
    parameters = Parameters(**{name: value for name, value in found.items() if name in names},
                            vr=vr, fclk=corner["fclk"], offset_comparator=offset_c)
    for name in ("alpha1", "beta1", "k1", "k1_previous", "alpha2", "beta2", "k2", "k2_previous", "g2", "v_limit"):
        print(f"{name} = {found[name]:.6g}")

    pairs = []
    for xin, measured in zip(AGREEMENT_INPUTS, transistor):
        modelled = density(parameters, xin)
        pairs.append((measured, modelled))
        print(f"at x = {xin:+.1f}: transistors {measured:.4f}, model {modelled:.4f}")
    print(f"density_difference = {largest_difference(pairs):.4f}")


# SWEEPS OUTSIDE SIGN-OFF
def noise_alone(parameters):
    cases = [("quantization only", ()), ("R1 (int1) only", ("int1",)), ("G2 (int2) only", ("int2",)),
             ("comparator only", ("comparator",)), ("all sources", NOISE_SOURCES)]
    print("note: noise figures are estimates from .noise with 4kT*R added for the poly bodies")
    print(f"each peak is the mean of {len(QUICK_SEEDS)} noise seeds at the best level")
    for label, keep in cases:
        _, (level, best) = sweep(parameters.quiet(keep), seeds=QUICK_SEEDS)
        print(f"{label:20s} peak {best:6.2f} dB at {level:+.1f} dBFS")


def k2_sweep(parameters, k2_values=(0.08, 0.10, 0.12, 0.133, 0.15, 0.18, 0.25),
             alpha_scales=(0.66, 1.0, 1.37), g2_values=(5.0, 6.0, 7.0)):
    """Quantization-only peak SNDR and the 256-clock density error at +0.4 over k2, alpha and G2."""
    levels = (-9.0, -6.0, -4.0, -3.0, -2.0)
    quiet = parameters.quiet()
    print("quantization only: every noise source is off")
    print(f"{'k2':>6} {'alpha':>6} {'G2':>4} {'peak dB':>8} {'error +0.4':>10} {'G2*a1/k2':>9}")
    for k2 in k2_values:
        for scale in alpha_scales:
            for g2 in g2_values:
                case = quiet.scaled(scale, g2, k2)
                _, (_, best) = sweep(case, levels, seeds=(NOISE_SEED,))
                error = density(case, 0.4) - 0.7
                print(f"{k2:6.3f} {scale:6.2f} {g2:4.1f} {best:8.2f} {error:+10.4f} "
                      f"{g2 * case.alpha1 / k2:9.3f}")


def alpha2_sweep(parameters, alpha2_scales=(1.0, 1.5, 2.0), k2_scales=(1.0, 0.8, 0.67)):
    """Peak SNDR, every source on, with a larger v2 swing: alpha2 scaled and k2 moved with it.

    e2 grows with alpha2, so only the comparator's share of the noise falls.
    """
    levels = (-6.0, -4.0, -3.0, -2.0, -1.0)
    print("note: noise figures are estimates from .noise with 4kT*R added for the poly bodies")
    print(f"{'alpha2 x':>8} {'k2':>6} {'peak dB':>8} {'level':>6}")
    for alpha2_scale in alpha2_scales:
        for k2_scale in k2_scales:
            case = dataclasses.replace(
                parameters, alpha2=parameters.alpha2 * alpha2_scale,
                beta2=1 - (1 - parameters.beta2) * alpha2_scale,
                noise_int2=parameters.noise_int2 * alpha2_scale, k2=parameters.k2 * k2_scale)
            _, (level, best) = sweep(case, levels, seeds=QUICK_SEEDS)
            print(f"{alpha2_scale:8.2f} {case.k2:6.3f} {best:8.2f} {level:+6.1f}")


def load(path):
    """Parameters from a model bench's parameters.json, refusing a missing, unknown or odd field."""
    try:
        values = json.loads(pathlib.Path(path).read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error})") from None
    names = {field.name for field in dataclasses.fields(Parameters)}
    if not isinstance(values, dict) or set(values) - names:
        raise MeasureError(f"{path}: not a parameter set of the model")
    if any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
           for value in values.values()):
        raise MeasureError(f"{path}: a parameter is not a finite number")
    try:
        return Parameters(**values)
    except TypeError as error:
        raise MeasureError(f"{path}: {error}") from None


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=("bench", "agreement", "noise", "k2", "alpha2"))
    parser.add_argument("parameters", nargs="?", help="parameters.json of a model bench run (noise, k2, alpha2)")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("MODEL_JOBS", "0")),
                        help="simulations at once, 0 for all")
    args = parser.parse_args(argv)
    try:
        if args.command == "bench":
            bench(args.jobs)
        elif args.command == "agreement":
            agreement(args.jobs)
        else:
            if not args.parameters:
                raise MeasureError(f"{args.command} needs the parameters.json of a model bench run")
            sweeps = {"noise": noise_alone, "k2": k2_sweep, "alpha2": alpha2_sweep}
            sweeps[args.command](load(args.parameters))
    except (MeasureError, OSError, KeyError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
