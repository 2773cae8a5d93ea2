import pathlib

from penny_gauge import runtimes

CASES = pathlib.Path(__file__).parent / "cases"


def test_times_of_a_run_log():
    assert runtimes.run_times(CASES / "runs_complete/bench/tt/run.log") == (12.5, 13.25)


def test_missing_times_are_none():
    assert runtimes.run_times(CASES / "runs_missing/bench/tt/run.log") == (None, None)


def test_complete_logs_pass(capsys):
    assert runtimes.main([str(CASES / "runs_complete")]) == 0
    assert "12.5" in capsys.readouterr().out


def test_a_log_without_times_fails():
    assert runtimes.main([str(CASES / "runs_missing")]) == 1


def test_a_folder_without_logs_fails():
    assert runtimes.main([str(CASES / "runs_none")]) == 1


def test_total_over_folders(capsys):
    assert runtimes.main([str(CASES / "runs_complete"), str(CASES / "runs_complete")]) == 0
    out = capsys.readouterr().out
    assert "total over 2 ngspice runs" in out and "25.0" in out


def test_counts_of_a_run_log():
    assert runtimes.run_counts(CASES / "runs_complete/bench/tt/run.log") == (12.5, 13.25, 1000, 447000)


def test_work_in_reference_minutes(capsys):
    assert runtimes.main([str(CASES / "runs_complete")]) == 0
    minutes = 1000 * 447000 / runtimes.REFERENCE_UNITS_PER_SECOND / 60
    assert f"reference_cpu_minutes = {minutes:.1f}" in capsys.readouterr().out


def test_over_budget_fails():
    minutes = 1000 * 447000 / runtimes.REFERENCE_UNITS_PER_SECOND / 60
    assert runtimes.main([str(CASES / "runs_complete"), "--budget-minutes", f"{0.5 * minutes}"]) == 1
    assert runtimes.main([str(CASES / "runs_complete"), "--budget-minutes", f"{2 * minutes}"]) == 0


def test_a_log_with_times_but_no_counts_fails(tmp_path):
    log = tmp_path / "bench" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("Circuit: bench\nTotal elapsed time (seconds) = 13.25\nTotal analysis time (seconds) = 12.5\n")
    assert runtimes.main([str(tmp_path)]) == 1


def test_a_log_of_another_tool_is_listed_but_not_counted(capsys):
    assert runtimes.main([str(CASES / "runs_with_fault")]) == 0
    out = capsys.readouterr().out
    assert "not an ngspice run" in out and "total over 1 ngspice runs" in out
