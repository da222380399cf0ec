import numpy as np
import pytest

from chiq.weighting import (ELECTRON, NotConverged, cds_variance, converged_variances, electrons,
                            input_charge_variance, largest, last_decade_share, sampled_ktc, segment_variances,
                            shot_charge_variance)


def single_pole(density, tau, frequency):
    return density / (1 + (2 * np.pi * frequency * tau) ** 2)


def single_pole_cds(density, tau, interval):
    return 2 * density / (4 * tau) * (1 - np.exp(-interval / tau))


def naive_cds(frequency, density, interval):
    return np.trapezoid(density * 4 * np.sin(np.pi * frequency * interval) ** 2, frequency)


@pytest.mark.parametrize("interval", [64e-9, 640e-9, 6.4e-6])
def test_single_pole_matches_closed_form(interval):
    frequency = np.logspace(0, 11, 551)
    tau, white = 640e-9, 1e-16
    variance = cds_variance(frequency, single_pole(white, tau, frequency), interval)
    assert variance == pytest.approx(single_pole_cds(white, tau, interval), rel=2e-3)


def test_single_pole_on_twenty_points_a_decade():
    frequency = np.logspace(0, 11, 221)
    tau, interval, white = 640e-9, 6.4e-6, 1e-16
    variance = cds_variance(frequency, single_pole(white, tau, frequency), interval)
    assert variance == pytest.approx(single_pole_cds(white, tau, interval), rel=0.01)


def test_close_samples_cancel_slow_noise():
    frequency = np.logspace(0, 10, 501)
    density = single_pole(1e-16, 640e-9, frequency)
    near = cds_variance(frequency, density, 64e-9)
    far = cds_variance(frequency, density, 6.4e-6)
    assert near < 0.2 * far


def test_grid_on_the_weight_zeros_does_not_alias():
    interval, white, slope = 6.4e-6, 1e-16, 1e-22
    frequency = np.arange(1, 2001) / interval
    assert naive_cds(frequency, np.full(frequency.size, white), interval) < 1e-12 * white / interval

    flat = cds_variance(frequency, np.full(frequency.size, white), interval)
    assert flat == pytest.approx(2 * white * (frequency[-1] - frequency[0]), rel=1e-9)
    ramp = cds_variance(frequency, slope * frequency, interval)
    assert ramp == pytest.approx(slope * (frequency[-1] ** 2 - frequency[0] ** 2), rel=1e-9)


def test_coarse_log_grid_integrates_the_weight_exactly():
    interval, white = 6.4e-6, 1e-16
    frequency = np.logspace(3, 9, 7) * 1.2345
    w = 2 * np.pi * interval
    low, high = frequency[0], frequency[-1]
    exact = 2 * white * (high - low) - 2 * white * (np.sin(w * high) - np.sin(w * low)) / w
    assert cds_variance(frequency, np.full(7, white), interval) == pytest.approx(exact, rel=1e-9)


def test_coarse_grid_matches_a_fine_grid_of_the_same_density():
    interval = 6.4e-6
    frequency = np.array([1, 5, 34, 266, 1560]) / interval
    density = np.array([4e-15, 1e-15, 3e-16, 5e-17, 1e-17])
    fine = np.linspace(frequency[0], frequency[-1], 4_000_001)
    reference = naive_cds(fine, np.interp(fine, frequency, density), interval)
    assert cds_variance(frequency, density, interval) == pytest.approx(reference, rel=1e-5)
    assert naive_cds(frequency, density, interval) < 1e-6 * reference


def test_one_sample_is_the_plain_integral():
    frequency = np.array([1.0, 2.0, 4.0])
    steps = segment_variances(frequency, np.array([1.0, 3.0, 1.0]))
    assert steps == pytest.approx([2.0, 4.0])


def test_falling_spectrum_converges():
    frequency = np.logspace(0, 11, 551)
    variances, share = converged_variances(frequency, {"pole": single_pole(1e-16, 640e-9, frequency)}, 6.4e-6)
    assert share < 1e-4
    assert variances["pole"] == pytest.approx(single_pole_cds(1e-16, 640e-9, 6.4e-6), rel=2e-3)


def test_flat_floor_does_not_converge():
    frequency = np.logspace(0, 9, 451)
    with pytest.raises(NotConverged, match="90"):
        converged_variances(frequency, {"floor": np.full(frequency.size, 1e-18)}, 6.4e-6)
    with pytest.raises(NotConverged):
        converged_variances(frequency, {"floor": np.full(frequency.size, 1e-18)})


def test_share_is_taken_over_the_sum_of_the_devices():
    frequency = np.logspace(0, 9, 451)
    pole = single_pole(1e-16, 640e-9, frequency)
    floor = np.full(frequency.size, 1e-21)
    _, alone = converged_variances(frequency, {"pole": pole}, 6.4e-6)
    with pytest.raises(NotConverged):
        converged_variances(frequency, {"pole": pole, "floor": floor}, 6.4e-6)
    assert alone < 0.01


def test_last_decade_share():
    frequency = np.array([1.0, 10.0, 100.0, 1000.0])
    assert last_decade_share(frequency, [1.0, 1.0, 2.0]) == pytest.approx(0.5)
    assert last_decade_share(np.array([1.0, 50.0, 200.0, 1000.0]), [1.0, 1.0, 2.0]) == pytest.approx(0.75)
    with pytest.raises(ValueError, match="less than a decade"):
        last_decade_share(np.array([200.0, 1000.0]), [1.0])
    with pytest.raises(ValueError, match="no variance"):
        last_decade_share(frequency, [0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        last_decade_share(frequency, [1.0, 1.0])


def test_largest_five_in_either_order():
    contributions = {"input": 9.0, "sink": 7.0, "cascode": 5.0, "hold": 4.0, "clamp": 3.0, "follower": 2.0}
    expected = [("input", 9.0), ("sink", 7.0), ("cascode", 5.0), ("hold", 4.0), ("clamp", 3.0)]
    assert largest(contributions) == expected
    assert largest(dict(reversed(list(contributions.items())))) == expected
    assert largest({"b": 1.0, "a": 1.0}, 1) == [("a", 1.0)]


def test_largest_refuses_bad_values():
    with pytest.raises(ValueError):
        largest({})
    with pytest.raises(ValueError):
        largest({"input": np.nan, "sink": 1.0})
    with pytest.raises(ValueError):
        largest({"input": -1.0})


def test_ktc_of_one_picofarad():
    assert np.sqrt(sampled_ktc(1e-12, 27)) == pytest.approx(64.4e-6, rel=0.01)


def test_leakage_shot_noise_is_twenty_electrons():
    variance = shot_charge_variance(10e-12, 6.4e-6)
    assert electrons(variance) == pytest.approx(20.0, rel=0.01)


def test_voltage_is_referred_through_the_charge_gain():
    gain = 1 / 45e-15
    assert electrons(input_charge_variance((1000 * ELECTRON * gain) ** 2, gain)) == pytest.approx(1000)
    assert electrons(input_charge_variance((1000 * ELECTRON * gain) ** 2, 2 * gain)) == pytest.approx(500)


def test_bad_inputs_fail():
    frequency = np.array([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        cds_variance(frequency, np.array([1.0, np.nan, 1.0]), 1e-6)
    with pytest.raises(ValueError):
        cds_variance(frequency, np.array([1.0, -1.0, 1.0]), 1e-6)
    with pytest.raises(ValueError):
        cds_variance(frequency[::-1], np.ones(3), 1e-6)
    with pytest.raises(ValueError):
        cds_variance(frequency, np.ones(2), 1e-6)
    with pytest.raises(ValueError):
        cds_variance(frequency, np.ones(3), 0.0)
    with pytest.raises(ValueError):
        converged_variances(frequency, {})
    with pytest.raises(ValueError):
        input_charge_variance(1.0, 0.0)
    with pytest.raises(ValueError):
        electrons(-1.0)
    with pytest.raises(ValueError):
        sampled_ktc(-1e-12, 27)
