import math
from dataclasses import replace

import numpy as np
import pytest

from chiq.model import TYPICAL, Channel, ModelError, Parameters, enc_fit

# an ideal channel, so every answer is known in closed form
IDEAL = dict(TYPICAL, open_loop_gain_db=300.0, open_loop_gain_29fc_db=300.0, feedback_ff=50.0, column_gain=0.5,
             column_offset_v=0.4, column_quadratic_per_v=0.0, column_cubic_per_v2=0.0, column_quartic_per_v3=0.0,
             threshold_fc=25.0, pump_fc=20.0, comparator_delay_ns=30.0, leakage_pa=0.0, preamp_tau_ns_per_pf=0.0)


def ideal(**changes):
    return Parameters(**dict(IDEAL, **changes))


def test_charge_below_threshold_keeps_residue():
    column, msb = Channel(ideal()).slot(20.0)
    assert msb == 0
    assert column == pytest.approx(0.4 + 0.5 * 20.0 / 50.0, abs=1e-9)


def test_charge_above_threshold_pumps_once():
    column, msb = Channel(ideal()).slot(30.0)
    assert msb == 1
    assert column == pytest.approx(0.4 + 0.5 * 10.0 / 50.0, abs=1e-9)


def test_reconstruction_returns_the_charge_on_both_sides():
    channel = Channel(ideal())
    for charge in (3.0, 24.9, 25.1, 41.0):
        assert channel.reconstruct(*channel.slot(charge)) == pytest.approx(charge, abs=1e-6)


def test_pump_height_off_by_two_shows_in_reconstruction():
    channel = Channel(ideal())
    column, msb = channel.slot(30.0)
    wrong = Channel(ideal(pump_fc=40.0))
    assert wrong.reconstruct(column, msb) == pytest.approx(50.0, abs=1e-6)


def test_finite_gain_lowers_the_output_by_ctot_over_a_cf():
    channel = Channel(ideal(open_loop_gain_db=60.0, open_loop_gain_29fc_db=60.0))
    error = 1e3 * channel.total_input_pf / 50.0 / 1e3
    assert channel.preamp_output_v(10.0) == pytest.approx(10.0 / 50.0 / (1 + error), rel=1e-9)


def test_lower_gain_at_the_top_of_the_swing_bends_the_transfer():
    channel = Channel(ideal(open_loop_gain_db=80.0, open_loop_gain_29fc_db=60.0))
    ratio_low = channel.preamp_output_v(2.0) / 2.0
    ratio_high = channel.preamp_output_v(29.0) / 29.0
    assert ratio_high < ratio_low


def test_column_bends_by_its_square_cube_and_fourth_power_terms():
    channel = Channel(ideal(column_quadratic_per_v=0.1, column_cubic_per_v2=-0.2, column_quartic_per_v3=0.3))
    output = 20.0 / 50.0
    expected = 0.4 + 0.5 * (output + 0.1 * output**2 - 0.2 * output**3 + 0.3 * output**4)
    assert channel.column_v(20.0) == pytest.approx(expected, abs=1e-9)
    expected = 0.4 + 0.5 * (-0.04 + 0.1 * 0.0016 + 0.2 * 0.000064 + 0.3 * 0.00000256)
    assert channel.column_v(-2.0) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("quadratic", [0.1, -0.1])
def test_a_quadratic_column_leaves_the_chord_with_its_sign(quadratic):
    channel = Channel(ideal(column_quadratic_per_v=quadratic))
    gain, offset = channel.residue_line
    middle, top = 11.0, 31.0

    # between the gain slots a convex transfer lies under its chord, beyond them over it
    assert np.sign(channel.column_v(middle) - (offset + gain * middle)) == -np.sign(quadratic)
    assert np.sign(channel.column_v(top) - (offset + gain * top)) == np.sign(quadratic)
    assert channel.column_v(top) - (offset + gain * top) == pytest.approx(
        0.5 * quadratic * (31 - 2) * (31 - 20) / 50.0**2, rel=1e-9)


def test_crossing_inside_and_outside_the_arm_window():
    channel = Channel(ideal(), code=0)
    assert channel.arm_window_ns == pytest.approx(300.0)
    assert channel.crossing_ns(50.0) == pytest.approx(25.0 / 0.5 + 30.0)
    assert channel.pump_bit(50.0)
    assert channel.crossing_ns(24.0) == math.inf
    assert not channel.pump_bit(24.0)


def test_leakage_crossing_after_arm_is_ignored():
    channel = Channel(ideal(leakage_pa=10.0), code=0)
    late = channel.crossing_ns(24.99)
    assert channel.arm_window_ns < late < math.inf
    assert not channel.pump_bit(24.99)


def test_white_noise_weight_closed_form():
    parameters = ideal(filter_tau_ns=(100.0,) * 8)
    channel = Channel(parameters, code=0)
    assert channel.cds_interval_ns == pytest.approx(800.0)
    assert channel.white_weight() == pytest.approx((1 - math.exp(-8)) / (2 * 100e-9), rel=1e-12)


def test_series_noise_grows_with_sensor_and_leakage_does_not():
    parameters = ideal(series_white_nv=5.0, series_flicker_nv=0.0, sampled_e=0.0, leakage_pa=10.0)
    small = Channel(parameters.with_sensor(1.0)).noise_terms_e()
    large = Channel(parameters.with_sensor(3.0)).noise_terms_e()
    ratio = (3.0 + parameters.amplifier_pf) / (1.0 + parameters.amplifier_pf)
    assert large["series white"] / small["series white"] == pytest.approx(ratio, rel=1e-12)
    assert large["parallel leakage"] == pytest.approx(small["parallel leakage"])


def test_leakage_shot_noise_known_answer():
    parameters = ideal(series_white_nv=0.0, series_flicker_nv=0.0, sampled_e=0.0, leakage_pa=10.0)
    terms = Channel(parameters, code=7).noise_terms_e()
    assert terms["parallel leakage"] == pytest.approx(math.sqrt(10e-12 * 6.4e-6 / 1.602176634e-19), rel=1e-9)


def test_enc_fit_of_a_white_only_channel_is_a_line():
    parameters = ideal(series_flicker_nv=0.0, sampled_e=0.0, leakage_pa=0.0)
    values, intercept, slope = enc_fit(parameters, [1.0, 2.0, 4.0], 7)
    assert slope > 0
    assert intercept == pytest.approx(slope * parameters.amplifier_pf, rel=1e-9)
    assert values[2] > values[1] > values[0]


def test_missing_parameter_fails():
    values = dict(IDEAL)
    del values["pump_fc"]
    with pytest.raises(ModelError, match="pump_fc"):
        Parameters.from_mapping(values)


def test_unknown_or_bad_parameter_fails():
    with pytest.raises(ModelError, match="unknown"):
        Parameters.from_mapping(dict(IDEAL, pump_ff=1.0))
    with pytest.raises(ModelError, match="threshold_fc"):
        ideal(threshold_fc=float("nan"))
    with pytest.raises(ModelError, match="filter_tau_ns"):
        ideal(filter_tau_ns=(100.0,) * 7)
    with pytest.raises(ModelError):
        Channel(ideal(), code=8)


def test_replace_keeps_checks():
    with pytest.raises(ModelError, match="pump_fc"):
        replace(Parameters.typical(), pump_fc=-1.0)


def test_two_pole_white_weight_against_a_numeric_integral():
    parameters = ideal(filter_tau_ns=(300.0,) * 8, preamp_tau_ns_per_pf=40.0)
    channel = Channel(parameters, code=1)
    slow, fast = channel.poles_s
    assert slow == pytest.approx(300e-9)
    assert fast == pytest.approx(40e-9 * channel.total_input_pf)
    frequency = np.linspace(0, 2e9, 4_000_001)
    omega = 2 * np.pi * frequency
    weight = 4 * np.sin(np.pi * frequency * 1.6e-6) ** 2 / ((1 + (omega * slow) ** 2) * (1 + (omega * fast) ** 2))
    assert channel.white_weight() == pytest.approx(np.trapezoid(weight, frequency), rel=2e-3)


def test_a_preamp_pole_lowers_the_noise():
    single = Channel(ideal(series_flicker_nv=700.0), code=1)
    double = Channel(ideal(series_flicker_nv=700.0, preamp_tau_ns_per_pf=40.0), code=1)
    assert double.white_weight() < single.white_weight()
    assert double.flicker_weight() < single.flicker_weight()
