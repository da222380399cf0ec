import math
from pathlib import Path

import numpy as np
import pytest

import chiq.noise as noise
from chiq.enc import (EncError, check_extracted, drawn_leaves, fit_line, model_rows, noise_figure, slot_us,
                      taken_figure)
from chiq.linearity import (RESIDUE_CHARGES_FC, ScanError, bench_figure, compare, line_distances_pct,
                            model_residue, nonlinearity, scan, worst)
from chiq.model import ELECTRON, TYPICAL, Channel, Parameters, enc_fit
from chiq.noise import NoiseError, sensor_pf
from chiq.photons import (FANO, FWHM_PER_SIGMA, LineError, draw_charges_fc, fitted_fwhm, lowest_pumping_fc,
                          measured_fwhm, step_at_threshold_e)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEVELS = np.linspace(0.0, 42.0, 1024)

# a channel without gain error or leakage, so its threshold and steps are known exactly
IDEAL = dict(TYPICAL, open_loop_gain_db=300.0, open_loop_gain_29fc_db=300.0, column_quadratic_per_v=0.0,
             column_cubic_per_v2=0.0, column_quartic_per_v3=0.0, leakage_pa=0.0)


# line width
@pytest.mark.parametrize("sigma", [20.0, 50.0])
def test_fwhm_of_a_known_gaussian(sigma):
    events = np.random.default_rng(3).normal(1000.0, sigma, 20000)
    assert FWHM_PER_SIGMA == pytest.approx(2.3548, abs=1e-4)
    assert fitted_fwhm(events).fwhm == pytest.approx(2.3548 * sigma, rel=0.03)
    assert measured_fwhm(events) == pytest.approx(2.3548 * sigma, rel=0.04)


def test_measured_fwhm_of_a_split_line_spans_both_parts():
    rng = np.random.default_rng(4)
    events = np.concatenate([rng.normal(0.0, 10.0, 10000), rng.normal(100.0, 10.0, 10000)])
    assert measured_fwhm(events) == pytest.approx(100.0 + 2.3548 * 10.0, rel=0.03)


@pytest.mark.parametrize("events, message", [
    (np.array([]), "at least"),
    (np.full(1000, 5.0), "no width"),
    (np.append(np.random.default_rng(5).normal(0.0, 1.0, 999), np.nan), "not finite"),
    (np.random.default_rng(6).normal(0.0, 1.0, (100, 10)), "flat array"),
])
def test_fwhm_of_missing_or_garbled_events_fails(events, message):
    with pytest.raises(LineError, match=message):
        fitted_fwhm(events)
    with pytest.raises(LineError, match=message):
        measured_fwhm(events)


def test_pair_count_spreads_by_the_fano_factor():
    pairs = 10000.0
    charges = draw_charges_fc(np.random.default_rng(7), pairs, 0.0, 20000)
    electrons = charges * 1e-15 / ELECTRON
    assert np.mean(electrons) == pytest.approx(pairs, rel=1e-3)
    assert np.std(electrons) == pytest.approx(math.sqrt(FANO * pairs), rel=0.03)

    with pytest.raises(LineError):
        draw_charges_fc(np.random.default_rng(7), 0.0, 10.0, 100)


def test_ideal_channel_pumps_from_its_threshold_without_a_step():
    channel = Channel(Parameters(**IDEAL))
    assert lowest_pumping_fc(channel) == pytest.approx(IDEAL["threshold_fc"], abs=1e-9)
    assert step_at_threshold_e(channel, IDEAL["threshold_fc"]) == pytest.approx(0.0, abs=0.01)


def test_threshold_outside_the_full_scale_fails():
    channel = Channel(Parameters(**dict(IDEAL, threshold_fc=50.0)))
    with pytest.raises(LineError, match="full scale"):
        lowest_pumping_fc(channel)


# linearity
def test_gain_and_offset_alone_leave_no_nonlinearity():
    inl, dnl, slope, intercept = nonlinearity(LEVELS, 0.98 * LEVELS + 0.05)
    assert slope == pytest.approx(0.98) and intercept == pytest.approx(0.05)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9


@pytest.mark.parametrize("height", [0.21, -0.21])
def test_planted_step_shows_at_its_level_with_its_sign(height):
    transfer = 0.98 * LEVELS + 0.05 + np.where(np.arange(LEVELS.size) >= 700, height, 0.0)
    inl, dnl, _, _ = nonlinearity(LEVELS, transfer)
    index, value = worst(dnl)
    assert index == 699
    assert value == pytest.approx(100 * height / 42.0, abs=0.01)
    assert inl[700] - inl[699] == pytest.approx(100 * height / 42.0, abs=0.01)
    assert np.sign(inl[700]) == np.sign(height) == -np.sign(inl[699])


@pytest.mark.parametrize("values, expected", [
    ([0.1, -0.3, 0.2], (1, -0.3)),
    ([-0.1, 0.3, -0.2], (1, 0.3)),
    ([0.3, -0.1], (0, 0.3)),
    ([-0.1, 0.3], (1, 0.3)),
])
def test_worst_picks_the_largest_magnitude_with_its_sign(values, expected):
    assert worst(values) == expected


@pytest.mark.parametrize("charges, reconstructed", [
    (LEVELS, LEVELS[:-1]),
    (LEVELS[:2], LEVELS[:2]),
    (LEVELS[::-1], LEVELS),
    (LEVELS, np.where(LEVELS > 20, np.nan, LEVELS)),
])
def test_garbled_scan_fails(charges, reconstructed):
    with pytest.raises(ScanError):
        nonlinearity(charges, reconstructed)


def test_a_straight_transfer_gives_no_inl():
    channel = Channel(Parameters(**IDEAL))
    reconstructed, bits = scan(channel, LEVELS)
    inl, dnl, slope, _ = nonlinearity(LEVELS, reconstructed)
    assert bits.any() and not bits.all()
    assert slope == pytest.approx(1.0, abs=1e-9)
    assert np.max(np.abs(inl)) < 1e-9 and np.max(np.abs(dnl)) < 1e-9
    assert np.max(np.abs(line_distances_pct(RESIDUE_CHARGES_FC, model_residue(channel)))) < 1e-9


@pytest.mark.parametrize("quadratic", [0.06, -0.06])
def test_a_quadratic_transfer_leaves_its_line_by_the_known_amount(quadratic):
    parameters = Parameters(**dict(IDEAL, column_quadratic_per_v=quadratic))
    channel = Channel(parameters, 7)
    step = 10.0
    charges = (0.0, step, 2 * step)

    # three even points of a x^2 leave their least-squares line by 2/3 a h^2 in the middle and 1/3 at the ends
    output = step / parameters.feedback_ff
    bend_v = parameters.column_gain * quadratic * output**2
    slope_v = parameters.column_gain / parameters.feedback_ff * (1 + 2 * quadratic * output)
    middle = 100 * (-2 / 3 * bend_v / slope_v) / 42.0
    distances = line_distances_pct(charges, model_residue(channel, charges))
    assert distances == pytest.approx([-middle / 2, middle, -middle / 2], rel=1e-6)
    assert worst(distances) == (1, pytest.approx(middle, rel=1e-6))


@pytest.mark.parametrize("charges, columns", [
    ((-2.0, 10.0, 31.0), (0.4, 0.6)),
    ((-2.0, 31.0), (0.4, 0.9)),
    ((-2.0, 10.0, 31.0), (0.9, 0.6, 0.4)),
])
def test_a_missing_or_garbled_residue_fails(charges, columns):
    with pytest.raises(ScanError):
        line_distances_pct(charges, columns)


def test_the_model_is_worded_over_or_under_the_transistors():
    assert compare(0.05, 0.07) == "0.0200% of 42 fC under"
    assert compare(0.07, 0.05) == "0.0200% of 42 fC over"
    assert compare(0.07, 0.07) == "the same as"


def test_the_residue_figure_must_be_printed_and_taken_once():
    post = "gain_mv_fc = 16.661\nlinearity_pct = 0.07683\n"
    sim = "residue tt: column=0.42822..0.97785, bit=0, gain_mv_fc=16.661, linearity_pct=0.07683\n"
    assert bench_figure(post, sim) == pytest.approx(0.07683)
    for garbled_post, garbled_sim in [(post, sim.replace("0.07683", "0.1537")),
                                      (post.replace("linearity_pct = 0.07683\n", ""), sim),
                                      (post + post, sim),
                                      (post.replace("0.07683", "0.0x683"), sim),
                                      (post, "residue tt: the command of bench residue exited with 1\n")]:
        with pytest.raises(ScanError):
            bench_figure(garbled_post, garbled_sim)


def test_worst_of_nothing_fails():
    with pytest.raises(ScanError):
        worst([])


# ENC line
def test_line_fit_on_known_points():
    assert fit_line([1, 2, 4], [60, 80, 120]) == pytest.approx((40.0, 20.0))
    assert fit_line([1, 2, 4], [0, 1, 1]) == pytest.approx((0.0, 2 / 7))


@pytest.mark.parametrize("sensors, values", [
    ([2.0], [80.0]),
    ([2.0, 2.0], [80.0, 90.0]),
    ([1.0, 2.0, 4.0], [60.0, 80.0]),
    ([1.0, 2.0, 4.0], [60.0, float("nan"), 120.0]),
])
def test_line_fit_of_garbled_points_fails(sensors, values):
    with pytest.raises(EncError):
        fit_line(sensors, values)


def test_model_rows_match_the_model_fit():
    parameters = Parameters.typical()
    for row in model_rows(parameters):
        values, intercept, slope = enc_fit(parameters, [1.0, 2.0, 4.0], row["code"])
        assert row["values"] == pytest.approx(values)
        assert (row["intercept"], row["slope"]) == pytest.approx((intercept, slope))
    assert [slot_us(code) for code in (1, 3, 7)] == [8, 16, 32]


# transistor figures
def test_noise_figure_of_a_sensor_run():
    text = (CASES / "noise_sensor_1pf.log").read_text()
    assert noise_figure(text, 1.0) == pytest.approx(82.86)
    taken_figure((CASES / "noise_sensor_1pf_sim.log").read_text(), 82.86)


@pytest.mark.parametrize("old, new, message", [
    ("enc_e = 82.86\n", "", "0 enc_e lines"),
    ("enc_e = 82.86\n", "enc_e = 82.86\nenc_e = 90.1\n", "2 enc_e lines"),
    ("enc_e = 82.86", "enc_e = nan", "not a positive"),
    ("enc_e = 82.86", "enc_e = 8x.86", "not a number"),
    ("sensor 1 pF in place of 2 pF\n", "", "0 sensors"),
])
def test_missing_or_garbled_noise_figure_fails(old, new, message):
    text = (CASES / "noise_sensor_1pf.log").read_text()
    with pytest.raises(EncError, match=message):
        noise_figure(text.replace(old, new), 1.0)


def test_noise_figure_of_another_sensor_fails():
    with pytest.raises(EncError, match="not 4 pF"):
        noise_figure((CASES / "noise_sensor_1pf.log").read_text(), 4.0)


def test_figure_that_signoff_did_not_take_fails():
    text = (CASES / "noise_sensor_1pf_sim.log").read_text()
    with pytest.raises(EncError, match="printed 90.1"):
        taken_figure(text, 90.1)
    failed = "noise tt: the command of bench noise exited with 1: noise: ngspice failed\n"
    with pytest.raises(EncError, match="took no enc_e"):
        taken_figure(failed, 82.86)


def test_schematic_in_place_of_a_drawn_leaf_fails():
    leaves = drawn_leaves((ROOT / "signoff/chiq.toml").read_text())
    assert sorted(leaves) == ["chiq_comparator", "chiq_preamp", "chiq_pump", "chiq_reset"]
    extracted = "".join(f"* {leaf}, extracted by Magic\n.subckt {leaf} a b\n.ends\n" for leaf in leaves)
    check_extracted(extracted, leaves)
    with pytest.raises(EncError, match="chiq_reset"):
        check_extracted(extracted.replace("* chiq_reset, extracted by Magic", "* chiq_reset"), leaves)
    with pytest.raises(EncError, match="no drawn leaf"):
        check_extracted(extracted, [])


# sensor of the noise bench
def test_sensor_reaches_the_deck(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(noise.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 1})())
    sizes = {"xc_clamp": (12.0, 12.0), "xc_clamp_extra": (27.0, 27.0), "xc_hold": (4.0, 4.5),
             "xc_hold_extra": (12.0, 12.5)}
    for sensor, line in ((noise.SENSOR_PF, "csensor in 0 2p"), (4.0, "csensor in 0 4p")):
        with pytest.raises(NoiseError, match="ngspice failed"):
            noise.simulate(tmp_path, "acquisition7", 1e9, 7, 0, 1, "xcds.y", sizes, True, sensor)
        assert line in (tmp_path / "acquisition7.sp").read_text().splitlines()


@pytest.mark.parametrize("setting, printed", [(None, None), ("4", "sensor 4 pF in place of 2 pF")])
def test_bench_output_changes_only_with_another_sensor(monkeypatch, capsys, tmp_path, setting, printed):
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_ILEAK": "1e-11",
                   "SIGNOFF_NETLIST": str(CASES / "cds_netlist.spice"), "SIGNOFF_HEADER": "header.spice"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    if setting is None:
        monkeypatch.delenv("CHIQ_SENSOR_PF", raising=False)
    else:
        monkeypatch.setenv("CHIQ_SENSOR_PF", setting)
    sensors = []
    monkeypatch.setattr(noise, "enc", lambda *args: sensors.append(args[-1]) or 100.0 + args[1])

    assert noise.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-3:] == ["estimate from .noise weighted by the filter and the CDS, with kT/C and leakage terms",
                          "enc_e = 107", "enc_8us_e = 101"]
    assert lines[:-3] == ([] if printed is None else [printed])
    assert sensors == [2.0 if setting is None else 4.0] * 2


@pytest.mark.parametrize("text", ["0", "-1", "nan", "inf"])
def test_sensor_that_is_not_a_capacitance_fails(text):
    with pytest.raises(NoiseError):
        sensor_pf(text)


def test_sensor_that_is_not_a_number_fails_the_bench(monkeypatch, capsys, tmp_path):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_ILEAK": "1e-11",
                        "SIGNOFF_NETLIST": str(CASES / "cds_netlist.spice"), "SIGNOFF_HEADER": "h"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("CHIQ_SENSOR_PF", "2pF")
    assert noise.main() == 1
    assert "enc_e" not in capsys.readouterr().out
