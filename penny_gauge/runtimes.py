"""CPU and wall time of every ngspice run under a sign-off output folder."""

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


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m penny_gauge.runtimes SIGNOFF_OUTPUT_FOLDER", file=sys.stderr)
        return 2
    logs = sorted(pathlib.Path(argv[0]).glob("**/run.log"))
    if not logs:
        print(f"no run logs under {argv[0]}", file=sys.stderr)
        return 1
    print(f"{'run':60s} {'cpu_s':>9s} {'wall_s':>9s}")
    missing = 0
    for log in logs:
        analysis, elapsed = run_times(log)
        cells = [f"{value:9.1f}" if value is not None else "      n/a" for value in (analysis, elapsed)]
        missing += (analysis is None) + (elapsed is None)
        print(f"{str(log.parent.relative_to(argv[0])):60s} {cells[0]} {cells[1]}")
    if missing:
        print(f"{missing} run times missing: a run log without ngspice's rusage lines", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
