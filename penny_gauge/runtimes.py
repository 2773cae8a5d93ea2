"""CPU and wall time of every ngspice run under sign-off output folders, with their total."""

import argparse
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)")
ELAPSED = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.eE+-]+)")


def run_times(log):
    analysis = elapsed = None
    for line in log.read_text(errors="replace").splitlines():
        if match := ANALYSIS.match(line):
            analysis = float(match.group(1))
        elif match := ELAPSED.match(line):
            elapsed = float(match.group(1))
    return analysis, elapsed


def is_ngspice_log(log):
    """ngspice names the circuit it read; signoff's own logs of a fault or a layout check do not."""
    return any(line.startswith("Circuit:") for line in log.read_text(errors="replace").splitlines())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--budget-minutes", type=float, help="fail when the CPU time of all runs exceeds this")
    args = parser.parse_args(argv)

    logs = []
    for folder in args.folders:
        found = sorted(pathlib.Path(folder).glob("**/run.log"))
        if not found:
            print(f"no run logs under {folder}", file=sys.stderr)
            return 1
        logs += [(folder, log) for log in found]

    print(f"{'run':70s} {'cpu_s':>9s} {'wall_s':>9s}")
    missing = runs = 0
    total_cpu = total_wall = 0.0
    for folder, log in logs:
        name = pathlib.Path(folder).name + "/" + str(log.parent.relative_to(folder))
        if not is_ngspice_log(log):
            print(f"{name:70s} {'not an ngspice run':>19s}")
            continue
        analysis, elapsed = run_times(log)
        runs += 1
        cells = [f"{value:9.1f}" if value is not None else "      n/a" for value in (analysis, elapsed)]
        missing += (analysis is None) + (elapsed is None)
        total_cpu += analysis or 0.0
        total_wall += elapsed or 0.0
        print(f"{name:70s} {cells[0]} {cells[1]}")
    print(f"{'total over ' + str(runs) + ' ngspice runs':70s} {total_cpu:9.1f} {total_wall:9.1f}")
    print(f"cpu_minutes = {total_cpu / 60:.1f}")
    if missing:
        print(f"{missing} run times missing: a run log without ngspice's rusage lines", file=sys.stderr)
        return 1
    if args.budget_minutes is not None and total_cpu / 60 > args.budget_minutes:
        print(f"CPU time {total_cpu / 60:.1f} min is over the budget of {args.budget_minutes:g} min", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
