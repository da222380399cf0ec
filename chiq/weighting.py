import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def cds_variance(frequency, density, interval):
    """Variance of the difference of two samples interval apart, for a one-sided density in V^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal one-dimensional arrays")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density must be finite and not negative")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must rise from above zero")
    if interval <= 0:
        raise ValueError("interval must be positive")
    weight = 4 * np.sin(np.pi * frequency * interval) ** 2
    return float(np.trapezoid(density * weight, frequency))


def sampled_ktc(capacitance, temperature):
    """Variance frozen on a capacitance when its switch opens."""
    if capacitance <= 0:
        raise ValueError("capacitance must be positive")
    return BOLTZMANN * (temperature + 273.15) / capacitance


def shot_charge_variance(current, interval):
    """Charge variance of a leakage current's shot noise collected between two samples, in C^2."""
    if current < 0 or interval <= 0:
        raise ValueError("current must not be negative and interval must be positive")
    return ELECTRON * current * interval


def enc_electrons(voltage_variance, charge_gain, charge_variance=0.0):
    """Equivalent noise charge in electrons rms from a variance at a node with charge_gain in V/C."""
    if charge_gain <= 0:
        raise ValueError("charge gain must be positive")
    if voltage_variance < 0 or charge_variance < 0:
        raise ValueError("variances cannot be negative")
    return float(np.sqrt(voltage_variance / charge_gain**2 + charge_variance) / ELECTRON)
