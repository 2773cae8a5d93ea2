import pathlib

from penny_gauge import runtimes

CASES = pathlib.Path(__file__).parent / "cases"


def test_times_of_a_run_log():
    assert runtimes.run_times(CASES / "times.log") == (12.5, 13.25)


def test_missing_times_are_none():
    assert runtimes.run_times(CASES / "times_missing.log") == (None, None)


def test_empty_folder_fails(tmp_path):
    assert runtimes.main([str(tmp_path)]) == 1
