"""Runs the test-mode counter's Icarus benches and prints their figures."""

import argparse
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "tm_counter.sv"
BENCHES = {
    "tm_counter_tb": "failures",
    "tm_counter_reset_tb": "unknown_outputs",
}


def run_bench(name, figure, folder):
    """Compiles and runs one bench, and returns its figure, or None with the reason printed."""
    program = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", name, "-o", str(program), str(DESIGN),
                               str(ROOT / "benches" / f"{name}.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        print(f"iverilog failed on {name}:\n{compiled.stdout}{compiled.stderr}", file=sys.stderr)
        return None

    ran = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder)
    log.write_text(ran.stdout + ran.stderr)
    values = re.findall(rf"(?m)^{figure} = (\d+)$", ran.stdout)
    if ran.returncode != 0 or len(values) != 1 or "$finish called" not in ran.stdout + ran.stderr:
        print(f"{name} did not finish with one '{figure}' line (exit {ran.returncode}); see {log}", file=sys.stderr)
        return None
    return int(values[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(ROOT / "build" / "counter"), help="folder for the compiled benches and logs")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Figures are printed only once both benches have run, so a broken run leaves none behind.
    figures = {}
    for name, figure in BENCHES.items():
        value = run_bench(name, figure, folder)
        if value is None:
            return 1
        figures[figure] = value
    for figure, value in figures.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
