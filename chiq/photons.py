import math
import sys
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.optimize import curve_fit

from chiq.document import markdown
from chiq.model import ELECTRON, FULL_SCALE_FC, TYPICAL_RUN, Channel, ModelError, Parameters

EVENTS = 20_000
SEED = 8
LINE_EV = 8000.0
PAIR_EV = 3.6
# silicon's Fano factor for X-rays at room temperature
FANO = 0.115
SENSOR_PF = 2.0
CODE = 7
BINS = 120
BINS_PER_SPREAD = 5
MINIMUM_EVENTS = 100
FWHM_PER_SIGMA = 2 * math.sqrt(2 * math.log(2))
COMMAND = "make photons"
ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc/records/photons.md"
PLOT = ROOT / "doc/records/photons.png"


class LineError(ValueError):
    pass


@dataclass
class Fit:
    height: float
    center: float
    sigma: float
    fwhm: float
    counts: np.ndarray
    edges: np.ndarray


@dataclass
class Line:
    name: str
    pairs: float
    reconstructed_e: np.ndarray
    bits: np.ndarray
    fit: Fit
    measured: float

    @property
    def pumped_share(self):
        return float(np.mean(self.bits))


def gaussian(x, height, center, sigma):
    return height * np.exp(-0.5 * ((x - center) / sigma) ** 2)


def robust_center(values):
    """Median and the sigma that the median absolute deviation gives for a Gaussian."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < MINIMUM_EVENTS:
        raise LineError(f"a line needs a flat array of at least {MINIMUM_EVENTS} events")
    if not np.all(np.isfinite(values)):
        raise LineError("the line holds an event that is not finite")
    center = float(np.median(values))
    spread = 1.4826 * float(np.median(np.abs(values - center)))
    if spread <= 0:
        raise LineError("the line has no width")
    return values, center, spread


def measured_fwhm(values):
    """Distance between the outermost half-maximum crossings of the histogram, interpolated between bin
    centres, with bins a fifth of the robust sigma wide over ten of it either side of the median."""
    values, center, spread = robust_center(values)
    width = spread / BINS_PER_SPREAD
    counts, edges = np.histogram(values, center + width * np.arange(-50, 51))
    middles = (edges[:-1] + edges[1:]) / 2
    half = counts.max() / 2
    above = np.flatnonzero(counts >= half)
    first, last = above[0], above[-1]
    if first == 0 or last == counts.size - 1:
        raise LineError("the line is still above half its maximum at the edge of the histogram")

    def crossing(outside, inside):
        share = (half - counts[outside]) / (counts[inside] - counts[outside])
        return middles[outside] + share * (middles[inside] - middles[outside])

    return float(crossing(last + 1, last) - crossing(first - 1, first))


def fitted_fwhm(values, bins=BINS):
    """FWHM of a Gaussian fitted to the histogram of values, over five robust sigma either side of the median."""
    values, center, spread = robust_center(values)
    counts, edges = np.histogram(values, np.linspace(center - 5 * spread, center + 5 * spread, bins + 1))
    middles = (edges[:-1] + edges[1:]) / 2
    try:
        (height, fitted_center, sigma), _ = curve_fit(
            gaussian, middles, counts, p0=(counts.max(), center, spread),
            sigma=np.sqrt(np.maximum(counts, 1)), absolute_sigma=True, maxfev=2000)
    except (RuntimeError, ValueError) as error:
        raise LineError(f"the Gaussian fit failed: {error}") from error
    sigma = abs(sigma)
    if not (np.isfinite(sigma) and np.isfinite(fitted_center)) or sigma <= 0 or height <= 0:
        raise LineError("the Gaussian fit gave no width")
    return Fit(float(height), float(fitted_center), float(sigma), FWHM_PER_SIGMA * float(sigma), counts, edges)


def draw_charges_fc(rng, pairs, noise_e, count):
    """Charge of each event in fC, the pair count with its Fano spread plus the channel's noise."""
    if pairs <= 0 or noise_e < 0 or count < 1:
        raise LineError("a line needs a positive pair count, a noise not below zero and some events")
    drawn = np.rint(rng.normal(pairs, math.sqrt(FANO * pairs), count))
    noise = rng.normal(0.0, noise_e, count)
    return (drawn + noise) * ELECTRON * 1e15


def through_channel(channel, charges_fc):
    slots = [channel.slot(charge) for charge in charges_fc]
    columns = np.array([column for column, _ in slots])
    bits = np.array([bit for _, bit in slots])
    return channel.reconstruct(columns, bits) * 1e-15 / ELECTRON, bits


def run_line(name, channel, rng, pairs, noise_e):
    reconstructed, bits = through_channel(channel, draw_charges_fc(rng, pairs, noise_e, EVENTS))
    return Line(name, pairs, reconstructed, bits, fitted_fwhm(reconstructed), measured_fwhm(reconstructed))


def lowest_pumping_fc(channel, steps=60):
    """Lowest charge that pumps, by bisection over the full scale."""
    low, high = 0.0, FULL_SCALE_FC
    if channel.pump_bit(low) or not channel.pump_bit(high):
        raise LineError("the pump threshold is not inside the full scale")
    for _ in range(steps):
        middle = (low + high) / 2
        low, high = (low, middle) if channel.pump_bit(middle) else (middle, high)
    return high


def step_at_threshold_e(channel, threshold_fc, margin_fc=1e-6):
    """Rise of the reconstruction error where the pump starts, in e-."""
    below = threshold_fc - margin_fc
    errors = [channel.reconstruct(*channel.slot(charge)) - charge for charge in (below, threshold_fc)]
    return (errors[1] - errors[0]) * 1e-15 / ELECTRON


def expected_fwhm_e(pairs, noise_e):
    return FWHM_PER_SIGMA * math.sqrt(FANO * pairs + noise_e**2)


def plot(path, lines):
    figure, panels = plt.subplots(1, len(lines), figsize=(6.4, 2.8))
    for axes, each in zip(panels, lines):
        fit = each.fit
        relative = each.reconstructed_e - each.pairs
        low, high = np.percentile(relative, [0.05, 99.95])
        edges = np.linspace(low, high, 80)
        axes.hist([relative[each.bits == 0], relative[each.bits == 1]], bins=edges, stacked=True,
                  color=["tab:blue", "tab:orange"], label=["not pumped", "pumped"])
        curve = np.linspace(low, high, 300)
        scale = (edges[1] - edges[0]) / (fit.edges[1] - fit.edges[0])
        axes.plot(curve, scale * gaussian(curve + each.pairs, fit.height, fit.center, fit.sigma),
                  color="black", linewidth=0.8, label="Gaussian fit")
        axes.set_title(f"{each.name}, FWHM {each.measured:.0f} e-", fontsize=8)
        axes.set_xlabel("reconstructed less the line (e-)", fontsize=8)
        axes.tick_params(labelsize=7)
    panels[0].set_ylabel("events", fontsize=8)
    panels[-1].legend(fontsize=6, frameon=False)
    figure.suptitle(f"model at tt, {SENSOR_PF:g} pF, 32 us slot, {EVENTS} events each, {COMMAND}", fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"generated by {COMMAND} from the model"})
    plt.close(figure)


def record(parameters, channel, noise_e, lines):
    threshold = lowest_pumping_fc(channel)
    step = step_at_threshold_e(channel, threshold)
    rows = []
    for each in lines:
        rows.append(f"| {each.name} | {each.pairs * ELECTRON * 1e15:.3f} | {each.pairs * PAIR_EV / 1e3:.1f} | "
                    f"{100 * each.pumped_share:.1f}% | {each.measured:.1f} | {each.measured * PAIR_EV:.0f} | "
                    f"{each.fit.fwhm:.1f} | {expected_fwhm_e(each.pairs, noise_e):.1f} |")
    straddling = lines[1]
    sigma = expected_fwhm_e(straddling.pairs, noise_e) / FWHM_PER_SIGMA
    folded = ""
    if step < 0 and straddling.measured < expected_fwhm_e(straddling.pairs, noise_e):
        folded = (" A step down lays the events just above the threshold over those just below it, which piles "
                  "them up there, so the measured FWHM of this line falls below the Gaussian fit and the "
                  "quadrature figure.")

    blocks = [
        f"Generated by `{COMMAND}`, which runs `python3 -m chiq.photons`.",
        "# Line width through the channel",
        f"Each line is {EVENTS} events drawn with seed {SEED} and passed through the model channel at its typical "
        f"parameters, which are {TYPICAL_RUN}, with the {SENSOR_PF:g} pF sensor in 32 us slots (code {CODE}). "
        "Every figure here comes from the model, none from the schematic or an extracted layout. An event's pair "
        f"count has a mean of the line's energy over {PAIR_EV:g} eV per pair and a Gaussian spread of variance "
        f"{FANO:g} times the mean, silicon's Fano factor. The channel's noise is added to it as a Gaussian in "
        f"charge of {noise_e:.1f} e- rms, the model's ENC at {SENSOR_PF:g} pF and 32 us. The event then takes one "
        "slot, pump decision included, and is reconstructed from its column level and pump bit.",
        "The FWHM is measured between the outermost half-maximum crossings of the histogram of the "
        "reconstructed charge, with bins a fifth of the line's robust sigma wide, so it holds for a line that "
        "is not Gaussian. Beside it stand 2.3548 times the sigma of a Gaussian fitted to the histogram, and "
        "the FWHM that the Fano spread and the ENC give in quadrature. Energies are taken at 3.6 eV per pair.",
        "| Line | Mean charge (fC) | Energy (keV) | Pumped | FWHM (e-) | FWHM (eV) | Gaussian fit (e-) "
        "| Fano and ENC (e-) |\n|---|---|---|---|---|---|---|---|\n" + "\n".join(rows),
        f"The second line is centred on the model's pump threshold ({parameters.threshold_fc:g} fC). Leakage "
        "keeps charging the input through the arm window, so the lowest charge that pumps is "
        f"{threshold:.4f} fC and {100 * straddling.pumped_share:.1f}% of the events pump. At that charge the "
        f"reconstruction error steps by {step:+.0f} e-, against a sigma of {sigma:.0f} e- from the Fano spread "
        "and the ENC, because the residue line is a chord of the column's transfer, which bends over the swing."
        + folded,
        "![Histograms of the two lines](photons.png)",
    ]
    return markdown(blocks)


def main():
    try:
        parameters = Parameters.typical().with_sensor(SENSOR_PF)
        channel = Channel(parameters, CODE)
        noise_e = channel.enc_e()
        rng = np.random.default_rng(SEED)
        lines = [
            run_line("8 keV line", channel, rng, LINE_EV / PAIR_EV, noise_e),
            run_line("line at the threshold", channel, rng, parameters.threshold_fc * 1e-15 / ELECTRON, noise_e),
        ]
        text = record(parameters, channel, noise_e, lines)
    except (ModelError, LineError) as error:
        print(f"photons: {error}", file=sys.stderr)
        return 1

    print(f"model at tt, {SENSOR_PF:g} pF, 32 us slot, ENC {noise_e:.1f} e-, {EVENTS} events a line, seed {SEED}")
    print("FWHM measured between the histogram's half-maximum crossings, and from a fitted Gaussian")
    for each in lines:
        print(f"{each.name}: mean {each.pairs * ELECTRON * 1e15:.4g} fC, FWHM {each.measured:.1f} e- = "
              f"{each.measured * PAIR_EV:.0f} eV measured, {each.fit.fwhm:.1f} e- = {each.fit.fwhm * PAIR_EV:.0f} eV "
              f"fitted, pumped {100 * each.pumped_share:.1f}%")

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(text)
    plot(PLOT, lines)
    return 0


if __name__ == "__main__":
    sys.exit(main())
