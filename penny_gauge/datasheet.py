"""Datasheet of the modulator from the last sign-off runs and the model's fitted parameters."""

import argparse
import csv
import datetime
import json
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

from penny_gauge import decimator, model, spectrum, word
from penny_gauge.measure import MeasureError, read_figures

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
MODEL_BENCHES = {"model", "testmode"}
# Cells with a layout, each signed off in its own configuration
DRAWN_CELLS = ("core", "int2", "comparator", "phasegen")
CELL_TITLES = {"core": "Drawn core (int1, G2 and its bias)", "int2": "Second integrator",
               "comparator": "Comparator", "phasegen": "Phase generator"}
LOGIC_BENCHES = {"counter": "RTL, Icarus", "decimator": "RTL against its twin, Icarus", "flow": "pg_digital routed, OpenROAD"}
# The logic rows sit at tt in the limits only because they need a corner name
LOGIC_CONDITIONS = {"counter": "in Icarus", "decimator": "in Icarus",
                    "flow": "worst of the slow (ss, 1.60 V, −40 C) and fast (ff, 1.95 V, −40 C) Liberty corners",
                    "flow.violations": "on the routed design, which has no corner"}
DENSITY_INPUTS = np.linspace(-0.8, 0.8, 33)

PORTS = [
    ("VDD, VSS", "supply", "1.62 to 1.98 V", "core supply"),
    ("VINP, VINN", "input", "0.9 V ± 0.3 V", "differential input, full scale ±0.6 V"),
    ("VREFP, VREFN, VCM", "input", "1.2, 0.6, 0.9 V", "references and common mode"),
    ("CLK", "input", "CMOS", "5.12 MHz, 50 % duty"),
    ("TM", "input", "CMOS", "1 shorts the input to VCM"),
    ("DOUT", "output", "CMOS", "bitstream, 1 for a positive input"),
]

DIGITAL_PORTS = [
    ("CLK, RST_N", "input", "modulator clock, asynchronous reset (low)"),
    ("BIT_IN", "input", "DOUT of the modulator, timed as arriving 99 to 105 ns after CLK rises"),
    ("OSR[1:0]", "input", "decimation ratio R = 128, 256, 512 or 1024"),
    ("CAL", "input", "offset calibration, raised together with TM"),
    ("PD", "input", "the modulator's power-down, held low until power-down is built"),
    ("DATA[23:0]", "output", "two's complement word, full scale ±2²³, offset-corrected after a calibration"),
    ("VALID", "output", "high for one clock with each usable word"),
    ("CAL_DONE", "output", "high while an offset word from the latest calibration is held"),
    ("START", "input", "starts a test: 512 clocks of wait, then 1024 clocks of count"),
    ("COUNT[10:0], DONE, PASS", "output", "ones counted over the 1024 clocks, count complete, count inside 492 to 532"),
]

CONDITIONS = [
    ("Supply", "1.62 to 1.98 V"),
    ("Temperature", "−40 to 85 C"),
    ("Clock", "5.12 MHz"),
    ("Signal band", "10 kHz (oversampling ratio 256)"),
    ("References", "VREFP 1.2 V, VREFN 0.6 V, VCM 0.9 V, each through 1 kΩ in the benches"),
    ("Sign-off corners", "tt at 1.8 V and 27 C; ss at 1.62 V and −40 C with resistors and capacitors high; "
                         "ff at 1.98 V and 85 C with resistors and capacitors low"),
]

BLOCK_DIAGRAM = """\
 VINP, VINN ── TM mux ── R1 ── S1 ──┬── S2 ── G2 (about 6) ──┬── comparator ── DFF ── DOUT
                                    C1                       C2a, C2b    (StrongARM, SR latch)
                   bottoms: VREFP or VREFN by d[n-1], VCM    bottoms of C2b: VREFP or VREFN by d[n]
 CLK ── phase generator ── φ1, φ1d, φ2, φ2d and their complements
 DOUT ── pg_digital: sinc³ decimator (R = 128 to 1024) ── DATA, VALID, CAL_DONE
                    test-mode counter (512 clocks of wait, 1024 of count) ── COUNT, DONE, PASS"""


# INPUTS
def read_rows(paths):
    """Every [[spec]] row of the configurations and the files they include, by name."""
    rows = {}
    for path in paths:
        data = tomllib.loads(pathlib.Path(path).read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def read_values(path):
    """Per-row values of a sign-off run, with where each was taken and on which netlist."""
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    return values


def read_report(folder):
    path = pathlib.Path(folder) / "report.json"
    if not path.is_file():
        raise MeasureError(f"no sign-off report at {path}: run `make test` or `signoff run` first")
    report = json.loads(path.read_text())
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}

    # Stretch rows gate nothing, so signoff reports them as notes
    for note in spec.get("notes", []):
        if match := re.match(r"stretch row (\w+), (met|missed)[^:]*: (.*)", note):
            name, verdict, text = match.groups()
            items[name] = {"name": name, "status": "pass" if verdict == "met" else "fail", "text": text}
    stamp = datetime.datetime.fromtimestamp(path.stat().st_mtime, datetime.timezone.utc)
    return report, items, stamp.strftime("%Y-%m-%d %H:%M UTC")


def read_pending(path):
    rows = []
    for line in pathlib.Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            rows.append((key, reason.strip()))
    return rows


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() or "unknown"


SWEEP_FIGURES = ("sndr_tone_hz", "sndr_peak_db", "sndr_peak_standard_error_db", "sndr_peak_level_dbfs",
                 "max_stable_dbfs", "dynamic_range_db")


def word_figures(run_folder):
    """The modulator's sweep figures and the word figures that the model bench printed at each corner."""
    names = [f"word_sndr_r{r}_{unit}" for r in decimator.RATIOS for unit in ("db", "level_dbfs")]
    names += ["word_gain_error_pct", "word_inl_ppm", "word_slope_zero_pct", *SWEEP_FIGURES]
    found = {}
    for corner in CORNERS:
        log = pathlib.Path(run_folder) / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise MeasureError(f"no model bench log at {log}")
        printed = read_figures(log)
        found[corner] = {name: model.figure(printed, name, log) for name in names}
    return found


# TABLES
def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    text = " and ".join(parts)
    if row.get("statistic"):
        text = f"{row['statistic']} {text} over {row.get('samples')} seeds"
    if row.get("stretch"):
        text += " (stretch)"
    return text


def source(row):
    bench = row["figure"].split(".")[0]
    if bench in LOGIC_BENCHES:
        return LOGIC_BENCHES[bench]
    if bench in MODEL_BENCHES:
        return "model, extracted-cell parameters"
    if bench == "agreement":
        return "model against extracted"
    return "extracted"


def results_table(rows, items, values, run):
    lines = ["| Row | Limit | Worst figure | Source | Status |", "|---|---|---|---|---|"]
    for name, row in rows.items():
        item = items.get(name)
        if item is None:
            figure, status = "not run", "open"
        else:
            figure = re.sub(r" \(at (least|most) [^)]*\)", "", item["text"].split(";")[0])
            bench = row["figure"].split(".")[0]
            condition = LOGIC_CONDITIONS.get(row["figure"], LOGIC_CONDITIONS.get(bench))
            if condition:
                figure = re.sub(r" at tt$", f", {condition}", figure)
            status = {"pass": "met"}.get(item["status"], "unmet")
            if row.get("stretch"):
                status += " (stretch)"
        lines.append(f"| {row.get('about', name)} | {limit_text(row)} | {figure} | {source(row)} | {status} |")
    lines.append("")
    lines.append(f"Figures from {run}.")
    return "\n".join(lines)


# PLOTS
def corner_parameters(run_folder):
    parameters = {}
    for corner in CORNERS:
        path = pathlib.Path(run_folder) / "spec" / "model" / corner / "parameters.json"
        if not path.is_file():
            raise MeasureError(f"no fitted parameters at {path}")
        parameters[corner] = model.load(path)
    return parameters


def transistor_densities(values):
    points = {corner: [] for corner in CORNERS}
    for name in ("density_m04", "density_0", "density_p04"):
        for record in values.get(name, []):
            corner = record["where"].split()[0].split("/")[0]
            if corner in points:
                xin = {"density_m04": -0.4, "density_0": 0.0, "density_p04": 0.4}[name]
                points[corner].append((xin, float(record["value"])))
    return points


def sweep_table(found):
    lines = ["| Figure | tt | ss | ff |", "|---|---|---|---|"]
    for label, name, text in (
            ("Peak SNDR", "sndr_peak_db", "{:.2f} dB"),
            ("Standard error of the peak", "sndr_peak_standard_error_db", "{:.3f} dB"),
            ("Level of the peak", "sndr_peak_level_dbfs", "{:+.1f} dBFS"),
            ("Maximum stable amplitude", "max_stable_dbfs", "{:+.1f} dBFS"),
            ("Dynamic range", "dynamic_range_db", "{:.1f} dB")):
        lines.append(f"| {label} | " + " | ".join(text.format(found[corner][name]) for corner in CORNERS) + " |")
    return "\n".join(lines)


def word_table(found, fclk):
    lines = ["| OSR | R | Band | Peak SNDR of DATA, tt / ss / ff | At |", "|---|---|---|---|---|"]
    for osr, r in enumerate(decimator.RATIOS):
        sndrs = " / ".join(f"{found[corner][f'word_sndr_r{r}_db']:.1f}" for corner in CORNERS)
        levels = " / ".join(f"{found[corner][f'word_sndr_r{r}_level_dbfs']:+.1f}" for corner in CORNERS)
        lines.append(f"| {osr} | {r} | {fclk / r / 4 / 1e3:g} kHz | {sndrs} dB | {levels} dBFS |")
    lines += ["", "| Figure at R = 1024 | tt | ss | ff |", "|---|---|---|---|"]
    for label, name, unit in (("Gain error against 2²³/V_R", "word_gain_error_pct", " %"),
                              ("INL over ±0.5 of full scale", "word_inl_ppm", " ppm"),
                              ("Slope within ±1 mV against the gain", "word_slope_zero_pct", " %")):
        lines.append(f"| {label} | " + " | ".join(f"{found[corner][name]:.3g}{unit}" for corner in CORNERS) + " |")
    return "\n".join(lines)


def plots(parameters, values, folder, found):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = pathlib.Path(folder)
    written = []

    # SNDR AGAINST AMPLITUDE
    figure, axes = plt.subplots(figsize=(6, 4))
    peaks = {}
    for corner, p in parameters.items():
        sndrs, best = model.sweep(p)
        peaks[corner] = best
        axes.plot(model.SWEEP_DBFS, sndrs, marker="o", label=f"{corner}, peak {best[1]:.1f} dB")
    tone = spectrum.coherent_frequency(parameters["tt"].fclk, model.SWEEP_CLOCKS, model.BAND, model.TONE_FRACTION)
    axes.set_title(f"{tone / 1e3:.2f} kHz tone, mean of {len(model.NOISE_SEEDS)} seeds")
    axes.set_xlabel("Input amplitude (dBFS)")
    axes.set_ylabel("SNDR in 10 kHz (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    written.append(folder / "datasheet_sndr.png")
    figure.savefig(written[-1], dpi=100)
    plt.close(figure)

    # SPECTRUM AT PEAK, WORST CORNER
    worst = min(peaks, key=lambda corner: peaks[corner][1])
    level = peaks[worst][0]
    p = parameters[worst]
    sndr, bits, _ = model.sine_sndr(p, level)
    power = spectrum.power_spectrum(spectrum.bits_to_levels(bits))
    frequency = np.arange(power.size) * p.fclk / bits.size
    full_scale = power.max()
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] / full_scale + 1e-30), linewidth=0.6)
    axes.axvline(model.BAND, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power relative to the tone (dB)")
    axes.set_title(f"{worst}, {tone / 1e3:.2f} kHz at {level:g} dBFS, one seed, SNDR {sndr:.1f} dB, "
                   f"{bits.size} clocks", fontsize=10)
    axes.set_ylim(-160, 5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    written.append(folder / "datasheet_spectrum.png")
    figure.savefig(written[-1], dpi=100)
    plt.close(figure)

    # ONES DENSITY AGAINST INPUT
    measured = transistor_densities(values)
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, p in parameters.items():
        line = axes.plot(DENSITY_INPUTS, [model.density(p, x) for x in DENSITY_INPUTS], label=f"model {corner}")
        if measured[corner]:
            xs, ys = zip(*measured[corner])
            axes.plot(xs, ys, linestyle="none", marker="s", color=line[0].get_color(),
                      label=f"transistors {corner}")
    axes.plot(DENSITY_INPUTS, (1 + DENSITY_INPUTS) / 2, color="grey", linewidth=0.8, linestyle=":", label="(1 + x)/2")
    axes.set_xlabel("Input x (fraction of full scale)")
    axes.set_ylabel(f"Ones density over {model.AGREEMENT_CLOCKS} clocks")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    written.append(folder / "datasheet_density.png")
    figure.savefig(written[-1], dpi=100)
    plt.close(figure)

    # DC TRANSFER ERROR OF DATA
    figure, axes = plt.subplots(figsize=(6, 4))
    for corner, p in parameters.items():
        error = word.dc_figures(p)["error_codes"]
        axes.plot(word.INL_INPUTS, 1e6 * error / word.RANGE, marker=".", label=corner)
    axes.set_xlabel("Input x (fraction of full scale)")
    axes.set_ylabel("DATA less its best straight line (ppm of range)")
    axes.set_title(f"R = 1024, mean of {word.DC_WORDS} words an input")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    written.append(folder / "datasheet_word_dc.png")
    figure.savefig(written[-1], dpi=100)
    plt.close(figure)

    # SPECTRUM OF DATA AT R = 1024, WORST CORNER
    osr = decimator.RATIOS.index(1024)
    corner = min(found, key=lambda name: found[name]["word_sndr_r1024_db"])
    p, word_level = parameters[corner], found[corner]["word_sndr_r1024_level_dbfs"]
    fsig = word.tone(p, osr)
    data = decimator.words(word.sine_bits(p, word_level, osr, model.NOISE_SEED), osr)[-word.RECORD_WORDS[osr]:]
    word_rate = p.fclk / decimator.RATIOS[osr]
    sndr = spectrum.sndr_db(data, word_rate, fsig, word.band(p, osr))
    power = spectrum.power_spectrum(data)
    frequency = np.arange(power.size) * word_rate / data.size
    figure, axes = plt.subplots(figsize=(6, 4))
    axes.plot(frequency[1:], 10 * np.log10(power[1:] / power.max() + 1e-30), linewidth=0.6)
    axes.axvline(word.band(p, osr), color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Power relative to the tone (dB)")
    axes.set_title(f"DATA at R = 1024, {corner}, {word_level:g} dBFS, SNDR {sndr:.1f} dB, "
                   f"{data.size} words", fontsize=10)
    axes.set_ylim(-160, 5)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    written.append(folder / "datasheet_word_spectrum.png")
    figure.savefig(written[-1], dpi=100)
    plt.close(figure)
    return written, worst, level


# DOCUMENT
def write(args):
    rows = read_rows([*args.limits, args.config])
    report, items, stamp = read_report(args.run)
    values = read_values(pathlib.Path(args.run) / "spec" / "values.csv")
    pending = read_pending(args.pending)
    parameters = corner_parameters(args.run)
    found = word_figures(args.run)
    written, worst, level = plots(parameters, values, args.plots, found)
    run = f"the sign-off run of {stamp} (`signoff run signoff/penny_gauge.toml`, verdict {report['verdict']}, commit {commit()})"
    cells = []
    for cell in args.cells:
        cell_rows = read_rows([f"signoff/{cell}.limits.toml", f"signoff/{cell}.toml"])
        cell_report, cell_items, cell_stamp = read_report(pathlib.Path(args.runs) / cell)
        cell_values = read_values(pathlib.Path(args.runs) / cell / "spec" / "values.csv")
        cell_run = (f"the sign-off run of {cell_stamp} (`signoff run signoff/{cell}.toml`, "
                    f"verdict {cell_report['verdict']})")
        figures = cell_report["figures"]
        cells.append((cell, cell_rows, cell_items, cell_values, cell_run,
                      figures.get(f"{cell}.area_um2"), figures.get(f"{cell}.wiring_fF")))

    text = []
    text.append("# penny-gauge datasheet\n")
    text.append(
        "penny-gauge is a second-order passive sigma-delta modulator on SKY130 for the current and voltage "
        "monitor of a battery. It turns a ±0.6 V differential input into a 1-bit stream at 5.12 MHz for a "
        "10 kHz band. Both integrators are switched RC branches under ultra incomplete settling, so the loop "
        "has no operational amplifier, and G2, a resistor-loaded differential pair, is its only gain stage. "
        "A test mode shorts the input to the common mode. A digital block beside it decimates the bitstream "
        "into a calibrated 24-bit word and counts the ones in test mode.\n")
    text.append("## Block diagram\n")
    text.append("```\n" + BLOCK_DIAGRAM + "\n```\n")
    text.append("## Ports\n")
    text.append("| Port | Direction | Level | Function |\n|---|---|---|---|")
    text.extend(f"| {a} | {b} | {c} | {d} |" for a, b, c, d in PORTS)
    text.append("\nThe digital block (rtl/pg_digital.sv), with the sinc³ decimator and the test-mode counter, is "
                "synthesised and routed apart from the modulator and placed beside it.\n")
    text.append("| Port | Direction | Function |\n|---|---|---|")
    text.extend(f"| {a} | {b} | {c} |" for a, b, c in DIGITAL_PORTS)
    text.append("\n## Operating conditions\n")
    text.append("| Condition | Value |\n|---|---|")
    text.extend(f"| {a} | {b} |" for a, b in CONDITIONS)
    text.append("\n## Results\n")
    text.append(
        "Each figure is the worst over the corners (or the statistic over the mismatch seeds) and names its "
        "source: model (the Python model with parameters fitted to the extracted cells at that corner) or "
        "extracted (every cell from its layout, with the routes between the cells estimated from the "
        "floorplan). Noise in the model is an estimate from .noise, with 4kT·R added for every poly resistor.\n")
    text.append(results_table(rows, items, values, run))
    if any("schematic" in row.get("about", "") for row in rows.values()):
        text.append("\nThe words of the locked rows were written before every cell was drawn. Where a row "
                    "says schematic, its figure is from the extracted cells, as the source column says.\n")
    text.append("\n## Modulator SNDR\n")
    tone = found["tt"]["sndr_tone_hz"]
    text.append(
        f"The SNDR of the bitstream in the 10 kHz band comes from the model's amplitude sweep of a {tone / 1e3:.2f} kHz "
        f"tone, at {model.TONE_FRACTION:g} of the band, so that its second and third harmonics fall inside the "
        f"band and count. Each level is the mean of {len(model.NOISE_SEEDS)} noise seeds over "
        f"{model.SWEEP_CLOCKS} clocks, as the model bench printed it in {run}. The maximum stable amplitude is "
        "the highest level above the peak whose SNDR, and that of every level between, stays within 6 dB of "
        "the peak, and the dynamic range runs from there down to the level extrapolated to 0 dB from −40 dBFS.\n")
    text.append(sweep_table(found))
    text.append("\n## Decimated word\n")
    text.append(
        "DATA is read from the model at each corner's fitted parameters through the decimator's bit-exact twin "
        f"(penny_gauge/word.py), as the model bench printed it in {run}. The SNDR is the mean of "
        f"{len(model.QUICK_SEEDS)} noise seeds at the best level of a sweep to +1 dBFS, with the tone at "
        f"{model.TONE_FRACTION:g} of the band, so that its second and third harmonics count. R = 128 and 1024 "
        f"have records of their own ({word.RECORD_WORDS[0]} and {word.RECORD_WORDS[3]} words), and R = 256 and "
        "512 are read from the R = 1024 records over the same span, with the same tone. Each DC input is the mean of "
        f"{word.DC_WORDS} words at R = 1024 after the loop settled, and INL is in ppm of the full-scale range "
        "(2²⁴ codes, 1.2 V).\n")
    text.append(word_table(found, parameters["tt"].fclk))
    text.append("\nThe offset after calibration is the row above, over the 20 mismatch seeds of the test-mode "
                "bench at each corner.\n")
    text.append("\n## Drawn cells\n")
    text.append("Each drawn cell is checked on its own (DRC, LVS and its own rows on its extraction).\n")
    text.append("| Cell | Area | Wiring capacitance |\n|---|---|---|")
    for cell, _, _, _, _, area, wiring in cells:
        area_text = "not reported" if area is None else f"{area:,.0f} µm²"
        wiring_text = "not reported" if wiring is None else f"{wiring:,.0f} fF"
        text.append(f"| {cell} | {area_text} | {wiring_text} |")
    for cell, cell_rows, cell_items, cell_values, cell_run, _, _ in cells:
        text.append(f"\n### {CELL_TITLES.get(cell, cell)}\n")
        if cell_rows:
            text.append(results_table(cell_rows, cell_items, cell_values, cell_run))
        else:
            text.append(f"No row of its own; checked in {cell_run}.")
    text.append("\n## Open rows\n")
    text.append("These rows and parts are not met or not built yet, and stand in signoff/pending with their reasons.\n")
    text.append("| Item | Reason |\n|---|---|")
    text.extend(f"| {key} | {reason} |" for key, reason in pending)
    text.append("\n## Curves\n")
    text.append(f"Model curves use the parameters that the model bench fitted at each corner in {run}, "
                f"with records of {model.SWEEP_CLOCKS} clocks.\n")
    text.append("![SNDR against input amplitude](datasheet_sndr.png)\n")
    text.append(f"![Output spectrum at peak SNDR, {worst}, {level:g} dBFS](datasheet_spectrum.png)\n")
    text.append("![Ones density against input, model and transistors](datasheet_density.png)\n")
    text.append("![Error of DATA against its best straight line, R = 1024](datasheet_word_dc.png)\n")
    text.append("![Spectrum of DATA at R = 1024, worst corner at its peak level](datasheet_word_spectrum.png)\n")
    for cell in args.cells:
        text.append(f"![{CELL_TITLES.get(cell, cell)}]({cell}_layout.png)\n")
    text.append("This file and its plots are written by `make datasheet` (penny_gauge/datasheet.py).\n")
    pathlib.Path(args.out).write_text("\n".join(text))
    return [pathlib.Path(args.out), *written]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/penny_gauge")
    parser.add_argument("--runs", default="build/signoff", help="folder of the drawn cells' sign-off runs")
    parser.add_argument("--cells", nargs="+", default=list(DRAWN_CELLS))
    parser.add_argument("--config", default="signoff/penny_gauge.toml")
    parser.add_argument("--limits", nargs="+",
                        default=["signoff/penny_gauge.limits.toml", "signoff/decimator.limits.toml"])
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc")
    args = parser.parse_args(argv)
    try:
        for path in write(args):
            print(f"wrote {path}")
    except (MeasureError, OSError, KeyError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
