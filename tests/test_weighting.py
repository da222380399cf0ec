import numpy as np
import pytest

from chiq.weighting import ELECTRON, cds_variance, enc_electrons, sampled_ktc, shot_charge_variance


def single_pole(density, tau, frequency):
    return density / (1 + (2 * np.pi * frequency * tau) ** 2)


def test_white_noise_through_one_pole_doubles_in_cds():
    frequency = np.logspace(0, 10, 200001)
    tau, interval, white = 640e-9, 6.4e-6, 1e-16
    variance = cds_variance(frequency, single_pole(white, tau, frequency), interval)
    assert variance == pytest.approx(2 * white / (4 * tau), rel=0.01)


def test_close_samples_cancel_slow_noise():
    frequency = np.logspace(0, 10, 200001)
    density = single_pole(1e-16, 640e-9, frequency)
    near = cds_variance(frequency, density, 64e-9)
    far = cds_variance(frequency, density, 6.4e-6)
    assert near < 0.2 * far


def test_ktc_of_one_picofarad():
    assert np.sqrt(sampled_ktc(1e-12, 27)) == pytest.approx(64.4e-6, rel=0.01)


def test_leakage_shot_noise_is_twenty_electrons():
    variance = shot_charge_variance(10e-12, 6.4e-6)
    assert np.sqrt(variance) / ELECTRON == pytest.approx(20.0, rel=0.01)


def test_enc_refers_a_voltage_to_the_input():
    gain = 1 / 45e-15
    assert enc_electrons((1000 * ELECTRON * gain) ** 2, gain) == pytest.approx(1000)
    assert enc_electrons((1000 * ELECTRON * gain) ** 2, 2 * gain) == pytest.approx(500)


def test_bad_inputs_fail():
    frequency = np.array([1.0, 2.0, 3.0])
    with pytest.raises(ValueError):
        cds_variance(frequency, np.array([1.0, np.nan, 1.0]), 1e-6)
    with pytest.raises(ValueError):
        cds_variance(frequency[::-1], np.ones(3), 1e-6)
    with pytest.raises(ValueError):
        cds_variance(frequency, np.ones(2), 1e-6)
    with pytest.raises(ValueError):
        enc_electrons(1.0, 0.0)
    with pytest.raises(ValueError):
        sampled_ktc(-1e-12, 27)
