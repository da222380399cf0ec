import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


class NotConverged(ValueError):
    pass


def checked_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal one-dimensional arrays")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("frequency and density must be finite and the density not negative")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequency must rise from above zero")
    return frequency, density


def segment_variances(frequency, density, interval=None):
    """Variance in each step of the grid of a one-sided density in V^2/Hz, taken as linear in frequency
    between grid points. With an interval the density is weighted by 4 sin^2(pi f interval), the CDS
    difference of two samples that far apart, otherwise the variance is that of one sample."""
    frequency, density = checked_spectrum(frequency, density)
    low, high = frequency[:-1], frequency[1:]
    start, end = density[:-1], density[1:]
    flat = (start + end) / 2 * (high - low)
    if interval is None:
        return flat
    if interval <= 0:
        raise ValueError("interval must be positive")

    # The weight is 2 - 2 cos(w f), and the cosine part of each step is integrated in closed form, so the
    # weight may swing many times within one step (about 300 times at 1 GHz and 6.4 us) without aliasing.
    w = 2 * np.pi * interval
    slope = (end - start) / (high - low)
    cosine = (end * np.sin(w * high) - start * np.sin(w * low)) / w \
        - 2 * slope * np.sin(w * (high + low) / 2) * np.sin(w * (high - low) / 2) / w**2
    return 2 * flat - 2 * cosine


def cds_variance(frequency, density, interval):
    """Variance of the difference of two samples interval apart, for a one-sided density in V^2/Hz."""
    return float(np.sum(segment_variances(frequency, density, interval)))


def last_decade_share(frequency, segments):
    """Share of the summed variance in the grid steps that reach into the top decade of the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    segments = np.asarray(segments, dtype=float)
    if segments.shape != (frequency.size - 1,):
        raise ValueError("one variance is needed for each step of the grid")
    top = frequency[-1]
    if frequency[0] > top / 10 * (1 + 1e-9):
        raise ValueError("the sweep spans less than a decade")
    total = float(np.sum(segments))
    if not np.isfinite(total) or total <= 0:
        raise ValueError("the sweep holds no variance")

    # a step that straddles the decade's lower edge counts whole, which errs towards a longer sweep
    last = frequency[1:] > top / 10 * (1 + 1e-9)
    return float(np.sum(segments[last])) / total


def converged_variances(frequency, densities, interval=None, limit=0.01):
    """Variance of each named density on one grid, and the share of their sum in the top decade, refused
    unless that share is under limit."""
    if not densities:
        raise ValueError("there are no densities to integrate")
    segments = {name: segment_variances(frequency, density, interval) for name, density in densities.items()}
    share = last_decade_share(frequency, np.sum(list(segments.values()), axis=0))
    if share >= limit:
        raise NotConverged(f"the last decade up to {frequency[-1]:.3g} Hz holds {100 * share:.2f}% of the variance")
    return {name: float(np.sum(steps)) for name, steps in segments.items()}, share


def largest(contributions, count=5):
    """The count largest entries of a mapping of name to variance, largest first."""
    values = {name: float(value) for name, value in contributions.items()}
    if not values:
        raise ValueError("there are no contributions to rank")
    if not all(np.isfinite(value) and value >= 0 for value in values.values()):
        raise ValueError("contributions must be finite and not negative")
    return sorted(values.items(), key=lambda item: (-item[1], item[0]))[:count]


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


def input_charge_variance(voltage_variance, charge_gain):
    """Charge variance at the input, in C^2, of a voltage variance at a node with charge_gain in V/C."""
    if charge_gain <= 0 or not np.isfinite(charge_gain):
        raise ValueError("charge gain must be positive")
    if voltage_variance < 0:
        raise ValueError("variances cannot be negative")
    return voltage_variance / charge_gain**2


def electrons(charge_variance):
    """Electrons rms of a charge variance in C^2."""
    if charge_variance < 0:
        raise ValueError("variances cannot be negative")
    return float(np.sqrt(charge_variance) / ELECTRON)
