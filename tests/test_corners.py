import pytest

from chiq.corners import CornerError, bench_rows, bounding_corners, taken_figures

TAKEN = """\
settle tt: reference_drift_mv=1.4874, clamp_drift_mv=2.3598, signal_unsettled_pct=0.0085
settle ff_hot: reference_drift_mv=5.1, clamp_drift_mv=3.7, signal_unsettled_pct=0.04
gain tt: column=0.47109..0.79404, bit=0, gain_mv_fc=16.642
"""


def test_figures_of_one_run_are_read():
    assert taken_figures(TAKEN, "settle", "ff_hot") == {"reference_drift_mv": 5.1, "clamp_drift_mv": 3.7,
                                                        "signal_unsettled_pct": 0.04}
    assert taken_figures(TAKEN, "gain", "tt")["gain_mv_fc"] == pytest.approx(16.642)


def test_a_range_is_not_taken_as_a_figure():
    assert "column" not in taken_figures(TAKEN, "gain", "tt")


@pytest.mark.parametrize("text", ["", "settle tt reference_drift_mv=1.0\n", TAKEN.replace("settle ff_hot", "settle ss_hot")])
def test_a_missing_run_fails(text):
    with pytest.raises(CornerError, match="no figures"):
        taken_figures(text, "settle", "ff_hot")


# unequal figures in both orders, so a swapped pick shows
@pytest.mark.parametrize("values, expected", [
    ({"tt": 0.1, "ss_hot": 0.3, "ff_hot": 0.2}, {"ss_hot"}),
    ({"tt": 0.3, "ss_hot": 0.1, "ff_hot": 0.2}, {"tt"}),
])
def test_a_maximum_is_bounded_by_the_highest_figure(values, expected):
    assert bounding_corners({"name": "row", "max": 1.0}, values) == expected


@pytest.mark.parametrize("values, expected", [
    ({"tt": 25.8, "ss_hot": 26.9, "ff_hot": 24.8}, {"ss_hot", "ff_hot"}),
    ({"tt": 25.8, "ss_hot": 24.8, "ff_hot": 26.9}, {"ss_hot", "ff_hot"}),
])
def test_a_window_is_bounded_at_both_ends(values, expected):
    assert bounding_corners({"name": "row", "min": 24.6, "max": 27.4}, values) == expected


def test_a_minimum_is_bounded_by_the_lowest_figure():
    assert bounding_corners({"name": "row", "min": 55}, {"tt": 91.0, "ss_cold": 90.0}) == {"ss_cold"}


@pytest.mark.parametrize("values", [{}, {"tt": 0.1, "ff_hot": float("nan")}])
def test_missing_or_garbled_figures_fail(values):
    with pytest.raises(CornerError):
        bounding_corners({"name": "row", "max": 1.0}, values)


def test_rows_without_their_ci_corners_are_refused():
    config = {"spec": [{"name": "lag", "figure": "lag.lag_pct", "max": 0.1}]}
    with pytest.raises(CornerError, match="every corner"):
        bench_rows(config, ["lag"])
    with pytest.raises(CornerError, match="no row"):
        bench_rows(config, ["settle"])
    config["spec"][0]["corners"] = ["ff_hot"]
    assert [row["name"] for row in bench_rows(config, ["lag"])] == ["lag"]
