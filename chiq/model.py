import math
from dataclasses import dataclass, fields, replace

import numpy as np
from scipy import integrate

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
FULL_SCALE_FC = 42.0
CYCLE_NS = 100.0
PULSE_NS = 100.0
CODES = range(8)

# the two slots below the threshold that set the residue line, as on the transistors
GAIN_CHARGES_FC = (2.0, 20.0)


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    """One corner's channel, each figure in the unit its name ends with."""

    sensor_pf: float
    amplifier_pf: float
    feedback_ff: float
    open_loop_gain_db: float
    open_loop_gain_29fc_db: float
    column_gain: float
    column_offset_v: float
    column_quadratic_per_v: float
    column_cubic_per_v2: float
    column_quartic_per_v3: float
    threshold_fc: float
    pump_fc: float
    comparator_delay_ns: float
    leakage_pa: float
    series_white_nv: float
    series_flicker_nv: float
    preamp_tau_ns_per_pf: float
    sampled_e: float
    filter_tau_ns: tuple
    temperature_c: float = 27.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "filter_tau_ns":
                if len(value) != len(CODES) or not all(math.isfinite(tau) and tau > 0 for tau in value):
                    raise ModelError("filter_tau_ns needs one positive time constant for each of the eight codes")
            elif value is None or not math.isfinite(value):
                raise ModelError(f"{field.name} is not a number")
        positive = ("sensor_pf", "amplifier_pf", "feedback_ff", "column_gain", "threshold_fc", "pump_fc")
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} must be positive")
        for name in ("comparator_delay_ns", "leakage_pa", "series_white_nv", "series_flicker_nv",
                     "preamp_tau_ns_per_pf", "sampled_e"):
            if getattr(self, name) < 0:
                raise ModelError(f"{name} must not be negative")

    @classmethod
    def from_mapping(cls, values):
        names = {field.name for field in fields(cls)}
        missing = sorted(name for name in names if name not in values and name != "temperature_c")
        if missing:
            raise ModelError(f"missing parameters: {', '.join(missing)}")
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        values = dict(values)
        values["filter_tau_ns"] = tuple(values["filter_tau_ns"])
        return cls(**values)

    @classmethod
    def typical(cls):
        return cls(**TYPICAL)

    def with_sensor(self, sensor_pf):
        return replace(self, sensor_pf=sensor_pf)


# The typical channel, as the model bench printed it at tt on the extracted core of commit 7eac046, with the vpre
# string at twice the current (signoff sim signoff/chiq.toml model --corner tt --samples 0).
TYPICAL_RUN = "the model bench's figures at tt on the extracted core of commit 7eac046"
TYPICAL = dict(
    sensor_pf=2.0,
    amplifier_pf=0.55147,
    feedback_ff=48.843,
    open_loop_gain_db=84.184,
    open_loop_gain_29fc_db=82.477,
    column_gain=0.81117,
    column_offset_v=0.46029,
    column_quadratic_per_v=0.024718,
    column_cubic_per_v2=-0.029223,
    column_quartic_per_v3=0.01512,
    threshold_fc=26.0,
    pump_fc=22.622,
    comparator_delay_ns=31.147,
    leakage_pa=10.0,
    series_white_nv=5.8235,
    series_flicker_nv=1214.6,
    preamp_tau_ns_per_pf=37.635,
    sampled_e=36.149,
    filter_tau_ns=(1.578, 68.56, 102.3, 222.0, 322.9, 387.2, 453.0, 517.3),
)


class Channel:
    """The channel in one slot code, from charge at the input to the column level and the pump bit."""

    def __init__(self, parameters, code=7):
        if code not in CODES:
            raise ModelError(f"slot code {code} is not 0 to 7")
        self.parameters = parameters
        self.code = code
        self.u = code + 1

    # slot timing
    @property
    def arm_window_ns(self):
        return (self.u + 2) * CYCLE_NS

    @property
    def cds_interval_ns(self):
        return 8 * self.u * CYCLE_NS

    @property
    def total_input_pf(self):
        return self.parameters.sensor_pf + self.parameters.amplifier_pf

    # preamplifier
    def open_loop_gain(self, output_v):
        """Gain at an output level above vpre, 1/A taken as linear in the swing between the two loop points."""
        p = self.parameters
        level_29fc = 29.0 / p.feedback_ff
        inverse_rest = 10 ** (-p.open_loop_gain_db / 20)
        inverse_29fc = 10 ** (-p.open_loop_gain_29fc_db / 20)
        inverse = inverse_rest + (inverse_29fc - inverse_rest) * output_v / level_29fc
        return 1 / max(inverse, 1e-12)

    def preamp_output_v(self, charge_fc):
        """Output step for a charge held on the input, with the charge-gain error Ctot/(A Cf)."""
        p = self.parameters
        ideal = charge_fc / p.feedback_ff
        output = ideal
        noise_gain = 1e3 * self.total_input_pf / p.feedback_ff

        # the gain depends on the level it sets, so iterate to the fixed point
        for _ in range(4):
            output = ideal / (1 + noise_gain / self.open_loop_gain(output))
        return output

    # pump decision
    def crossing_ns(self, charge_fc):
        """Time from the start of xfer to the comparator's edge, for a 100 ns pulse and the leakage."""
        p = self.parameters
        leakage_fc_ns = p.leakage_pa * 1e-6
        threshold = p.threshold_fc
        if charge_fc + leakage_fc_ns * PULSE_NS >= threshold:
            slope = charge_fc / PULSE_NS + leakage_fc_ns
            return threshold / slope + p.comparator_delay_ns
        if leakage_fc_ns <= 0:
            return math.inf
        crossing = PULSE_NS + (threshold - charge_fc - leakage_fc_ns * PULSE_NS) / leakage_fc_ns
        if crossing > 40 * self.u * CYCLE_NS:
            return math.inf
        return crossing + p.comparator_delay_ns

    def pump_bit(self, charge_fc):
        return self.crossing_ns(charge_fc) < self.arm_window_ns

    # residue and reconstruction
    def column_v(self, residue_fc):
        """Column level of a residue, a quartic in the preamp output fitted to the transistors' residue."""
        p = self.parameters
        output = self.preamp_output_v(residue_fc)
        bent = (output + p.column_quadratic_per_v * output**2 + p.column_cubic_per_v2 * output**3
                + p.column_quartic_per_v3 * output**4)
        return p.column_offset_v + p.column_gain * bent

    def slot(self, charge_fc):
        """Column level and pump bit of one slot."""
        bit = self.pump_bit(charge_fc)
        return self.column_v(charge_fc - bit * self.parameters.pump_fc), int(bit)

    @property
    def residue_line(self):
        """Gain in V/fC and offset in V of the line through the two gain slots."""
        low, high = GAIN_CHARGES_FC
        gain = (self.column_v(high) - self.column_v(low)) / (high - low)
        return gain, self.column_v(low) - gain * low

    def reconstruct(self, column_v, msb):
        """Charge from the column level and the pump bit, with the residue line and the pump height."""
        gain, offset = self.residue_line
        return (np.asarray(column_v) - offset) / gain + np.asarray(msb) * self.parameters.pump_fc

    # noise
    @property
    def poles_s(self):
        """Time constants of the filter and of the closed preamplifier loop, the longer first."""
        p = self.parameters
        filter_s = p.filter_tau_ns[self.code] * 1e-9
        preamp_s = p.preamp_tau_ns_per_pf * self.total_input_pf * 1e-9
        return max(filter_s, preamp_s), min(filter_s, preamp_s)

    def white_weight(self):
        """Integral over f of |H|^2 of the two poles times the CDS weight 4 sin^2(pi f T), in 1/s."""
        slow, fast = self.poles_s
        interval = self.cds_interval_ns * 1e-9

        # equal poles make the closed form 0/0, and a part in a million apart changes nothing else
        fast = min(fast, slow * (1 - 1e-6))
        fast_part = fast * math.exp(-interval / fast) if fast > 0 else 0.0
        return (1 / (2 * (slow + fast))
                - (slow * math.exp(-interval / slow) - fast_part) / (2 * (slow**2 - fast**2)))

    def flicker_weight(self):
        """The same weighting for a 1/f density, dimensionless, integrated in x = 2 pi f tau of the slow pole."""
        slow, fast = self.poles_s
        ratio = self.cds_interval_ns * 1e-9 / slow
        poles = fast / slow

        def weight(x):
            if x <= 0:
                return 0.0
            return 4 * math.sin(x * ratio / 2) ** 2 / (x * (1 + x * x) * (1 + (x * poles) ** 2))

        # between the zeros of the CDS weight up to x = 100, then the tail with sin^2 at its mean of 1/2
        top = 100.0
        zeros = [2 * math.pi * k / ratio for k in range(int(top * ratio / (2 * math.pi)) + 1)]
        zeros.append(top)
        body = sum(integrate.quad(weight, low, high)[0] for low, high in zip(zeros[:-1], zeros[1:]) if high > low)
        return body + math.log(1 + 1 / top**2)

    def noise_terms_e(self):
        """Input-referred noise of the slot, each term in e- rms."""
        p = self.parameters
        total_f = self.total_input_pf * 1e-12
        white = (p.series_white_nv * 1e-9) ** 2 * self.white_weight()
        flicker = (p.series_flicker_nv * 1e-9) ** 2 * self.flicker_weight()
        leakage = ELECTRON * p.leakage_pa * 1e-12 * self.cds_interval_ns * 1e-9
        return {
            "series white": total_f * math.sqrt(white) / ELECTRON,
            "series flicker": total_f * math.sqrt(flicker) / ELECTRON,
            "parallel leakage": math.sqrt(leakage) / ELECTRON,
            "sampling kT/C": p.sampled_e,
        }

    def enc_e(self):
        return math.sqrt(sum(term**2 for term in self.noise_terms_e().values()))


def enc_fit(parameters, sensors_pf, code):
    """ENC over the sensor capacitances at one code, and its straight line a + b C in e- and e- per pF."""
    values = np.array([Channel(parameters.with_sensor(sensor), code).enc_e() for sensor in sensors_pf])
    slope, intercept = np.polyfit(np.asarray(sensors_pf, dtype=float), values, 1)
    return values, intercept, slope
