import pathlib
import shutil
import string
import subprocess

import pytest

from penny_gauge.measure import read_figures

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASE = ROOT / "tests/cases/late_decision.sp"


def run(tmp_path, decision="10n", glitch="150n", mark_at="mark_last"):
    """ngspice on the case deck with the StrongARM outputs set by sources, from the project root."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "run.sp"
    text = string.Template(CASE.read_text()).substitute(decision=decision, glitch=glitch, mark_at=mark_at)
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True, text=True, timeout=60)
    log = tmp_path / "run.log"
    log.write_text(done.stdout)
    return done, {name: values[-1] for name, values in read_figures(log).items()}


def test_decision_before_the_last_mark_passes(tmp_path):
    done, figures = run(tmp_path)
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures == {"decisions_after_last_mark": 0, "undecided_at_last_mark": 0, "marks_found": 5}


def test_decision_after_the_last_mark_fails(tmp_path):
    done, figures = run(tmp_path, decision="30n")
    assert done.returncode == 1
    assert figures["undecided_at_last_mark"] == 5
    assert figures["decisions_after_last_mark"] >= 4
    assert "Error: the StrongARM decided after the last timestep mark" in done.stdout


def test_output_crossing_after_the_last_mark_fails(tmp_path):
    done, figures = run(tmp_path, glitch="40n")
    assert done.returncode == 1
    assert figures["undecided_at_last_mark"] == 0
    assert figures["decisions_after_last_mark"] >= 4


def test_crossing_after_clk_falls_is_the_reset(tmp_path):
    done, figures = run(tmp_path, glitch="120n")
    assert done.returncode == 0, done.stdout[-2000:]
    assert figures["decisions_after_last_mark"] == 0


def test_missing_timepoint_on_the_last_mark_fails(tmp_path):
    done, figures = run(tmp_path, mark_at="mark_last + 0.35n")
    assert done.returncode == 1
    assert "not one in each clock" in done.stdout
