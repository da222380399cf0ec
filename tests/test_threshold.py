from pathlib import Path

import pytest

from chiq.threshold import TrialError, main, parse_trials, threshold

CASES = Path(__file__).parent / "cases"


def test_bisection_log_gives_smallest_pumping_charge():
    trials = parse_trials((CASES / "trials_bracketed.log").read_text())
    assert threshold(trials, 0.05) == pytest.approx(24.88)


def test_order_of_trials_does_not_matter():
    trials = [(24.88, 1), (24.86, 0), (30.0, 1), (20.0, 0)]
    assert threshold(trials, 0.05) == threshold(list(reversed(trials)), 0.05)


def test_wide_bracket_fails():
    with pytest.raises(TrialError, match="wider"):
        threshold([(24.0, 0), (25.0, 1)], 0.05)


def test_inverted_result_fails():
    with pytest.raises(TrialError, match="held"):
        threshold([(25.0, 0), (24.98, 1)], 0.05)


def test_one_sided_trials_fail():
    with pytest.raises(TrialError, match="bracket"):
        threshold([(25.0, 1), (26.0, 1)], 0.05)


def test_garbled_and_missing_logs_fail(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text("trial charge_fc=25 pumped=yes\n")
    assert main(["--log", str(garbled)]) == 1
    assert main(["--log", str(tmp_path / "absent.log")]) == 1


def test_command_prints_figure(capsys):
    assert main(["--log", str(CASES / "trials_bracketed.log")]) == 0
    assert "threshold_fc = 24.88" in capsys.readouterr().out
