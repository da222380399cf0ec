from pathlib import Path

import pytest

from chiq import logic
from chiq.logic import LogicError, main, parse_counts

CASES = Path(__file__).parent / "cases"


def test_counts_are_read_by_name():
    counts = parse_counts((CASES / "logic_counts.txt").read_text())
    assert counts == {"failures": 35, "checks": 89610, "unknown_outputs": 4}


def test_garbled_counts_fail():
    with pytest.raises(LogicError, match="line 2"):
        parse_counts((CASES / "logic_counts_garbled.txt").read_text())


@pytest.mark.parametrize("text, message", [
    ("", "no failures, checks, unknown_outputs"),
    ("failures = 0\nchecks = 10\n", "no unknown_outputs"),
    ("failures = 0\nchecks = 0\nunknown_outputs = 0\n", "no checks"),
    ("failures = 11\nchecks = 10\nunknown_outputs = 0\n", "11 failures in 10 checks"),
    ("failures = 0\nfailures = 1\nchecks = 10\nunknown_outputs = 0\n", "twice"),
    ("failures = -1\nchecks = 10\nunknown_outputs = 0\n", "cannot read"),
    ("failures = 0\nchecks = 10\nunknown = 0\n", "cannot read"),
])
def test_incomplete_counts_fail(text, message):
    with pytest.raises(LogicError, match=message):
        parse_counts(text)


def bench_writing(text):
    def simulate(folder):
        (folder / logic.COUNTS).write_text(text)
    return simulate


def test_command_prints_three_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(logic, "simulate", bench_writing((CASES / "logic_counts.txt").read_text()))
    assert main(["--folder", str(tmp_path)]) == 0
    assert capsys.readouterr().out == "failures = 35\nchecks = 89610\nunknown_outputs = 4\n"


def test_failing_bench_still_reports_its_counts(tmp_path, monkeypatch, capsys):
    def simulate(folder):
        bench_writing("failures = 2\nchecks = 40\nunknown_outputs = 0\n")(folder)
        raise RuntimeError("Command failed with return code: 1")

    monkeypatch.setattr(logic, "simulate", simulate)
    assert main(["--folder", str(tmp_path)]) == 0
    assert "failures = 2\n" in capsys.readouterr().out


def test_bench_that_did_not_finish_fails(tmp_path, monkeypatch):
    # counts left by an earlier run must not stand in for this one
    (tmp_path / logic.COUNTS).write_text("failures = 0\nchecks = 40\nunknown_outputs = 0\n")
    monkeypatch.setattr(logic, "simulate", lambda folder: None)
    assert main(["--folder", str(tmp_path)]) == 1


@pytest.mark.parametrize("error", [RuntimeError("Command failed with return code: 1"), SystemExit(1),
                                   SystemExit("ERROR: iverilog executable not found!")])
def test_simulation_that_did_not_run_fails(tmp_path, monkeypatch, error):
    def simulate(folder):
        raise error

    monkeypatch.setattr(logic, "simulate", simulate)
    assert main(["--folder", str(tmp_path)]) == 1


def test_garbled_counts_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic, "simulate", bench_writing((CASES / "logic_counts_garbled.txt").read_text()))
    assert main(["--folder", str(tmp_path)]) == 1
