"""Work, CPU and wall time of every ngspice run under sign-off output folders, with their totals."""

import argparse
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)")
ITERATIONS = re.compile(r"^Total iterations = ([0-9]+)")
NONZEROES = re.compile(r"^Circuit original non-zeroes = ([0-9]+)")

# REFERENCE RATE
# The budget is counted in Newton iterations times the matrix's non-zeroes, which do not depend on
# the host or on how many runs share it. One reference CPU-minute is the work that the host of the
# CI run of commit 8a08a2b did in a minute: a 256-clock modulator run of that design took 197 s of
# CPU there (186 to 209 s) and 518 s on a host where a 24-clock run of today's deck did 2.74e8 units
# in 48.1 s, so that host does 5.7e6 units a second and the reference host 2.62 times as many.
REFERENCE_UNITS_PER_SECOND = 1.49e7


def run_counts(log):
    """(CPU s, wall s, iterations, non-zeroes) from ngspice's `rusage all`, None where missing."""
    found = {"analysis": None, "elapsed": None, "iterations": None, "nonzeroes": None}
    patterns = {"analysis": ANALYSIS, "elapsed": ELAPSED, "iterations": ITERATIONS, "nonzeroes": NONZEROES}
    for line in log.read_text(errors="replace").splitlines():
        for name, pattern in patterns.items():
            if match := pattern.match(line):
                found[name] = float(match.group(1))
    return found["analysis"], found["elapsed"], found["iterations"], found["nonzeroes"]


def run_times(log):
    analysis, elapsed, _, _ = run_counts(log)
    return analysis, elapsed


def is_ngspice_log(log):
    """ngspice names the circuit it read; signoff's own logs of a fault or a layout check do not."""
    return any(line.startswith("Circuit:") for line in log.read_text(errors="replace").splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--budget-minutes", type=float,
                        help="fail when the work of all runs exceeds this many reference CPU-minutes")
    args = parser.parse_args(argv)

    logs = []
    for folder in args.folders:
        found = sorted(pathlib.Path(folder).glob("**/run.log"))
        if not found:
            print(f"no run logs under {folder}", file=sys.stderr)
            return 1
        logs += [(folder, log) for log in found]

    print(f"{'run':70s} {'cpu_s':>9s} {'wall_s':>9s} {'units_1e9':>10s}")
    missing = runs = 0
    total_cpu = total_wall = total_units = 0.0
    for folder, log in logs:
        name = pathlib.Path(folder).name + "/" + str(log.parent.relative_to(folder))
        if not is_ngspice_log(log):
            print(f"{name:70s} {'not an ngspice run':>19s}")
            continue
        analysis, elapsed, iterations, nonzeroes = run_counts(log)
        runs += 1
        units = iterations * nonzeroes if iterations is not None and nonzeroes is not None else None
        cells = [f"{value:9.1f}" if value is not None else "      n/a" for value in (analysis, elapsed)]
        cells.append(f"{units / 1e9:10.3f}" if units is not None else "       n/a")
        missing += (analysis is None) + (elapsed is None) + (units is None)
        total_cpu += analysis or 0.0
        total_wall += elapsed or 0.0
        total_units += units or 0.0
        print(f"{name:70s} {' '.join(cells)}")
    print(f"{'total over ' + str(runs) + ' ngspice runs':70s} {total_cpu:9.1f} {total_wall:9.1f} "
          f"{total_units / 1e9:10.3f}")
    reference_minutes = total_units / REFERENCE_UNITS_PER_SECOND / 60
    print(f"cpu_minutes = {total_cpu / 60:.1f}")
    print(f"reference_cpu_minutes = {reference_minutes:.1f}")
    if missing:
        print(f"{missing} counts missing: a run log without the lines of ngspice's `rusage all`", file=sys.stderr)
        return 1
    if args.budget_minutes is not None and reference_minutes > args.budget_minutes:
        print(f"work of {reference_minutes:.1f} reference CPU-minutes is over the budget of "
              f"{args.budget_minutes:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
