import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import matplotlib.ticker
import numpy as np

from chiq.document import markdown, tree_commit
from chiq.enc import EncError, check_extracted, drawn_leaves
from chiq.model import ELECTRON, FULL_SCALE_FC, TYPICAL_RUN, Channel, ModelError, Parameters
from chiq.reconstruct import line_deviations
from chiq.slots import SlotError, parse_slots

LEVELS = 1024
CODE = 7
COMMAND = "make linearity"
ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "doc/records/linearity.md"
PLOT = ROOT / "doc/records/linearity.png"
CONFIG = "signoff/chiq.toml"
RESIDUE_RUN = ROOT / "build/records/residue_tt"

# the residue bench's slots, which read the residue with the pump disarmed
RESIDUE_CHARGES_FC = (-2.0, 1.0, 5.0, 10.0, 15.0, 20.0, 25.0, 29.0, 31.0)
PRINTED = re.compile(r"^linearity_pct = (\S+)\s*$", re.M)
TAKEN = re.compile(r"^residue tt: .*\blinearity_pct=([^,\s]+)", re.M)


class ScanError(ValueError):
    pass


def scan(channel, charges):
    """Reconstructed charge of each level, one noiseless slot each, and the pump bits."""
    slots = [channel.slot(charge) for charge in charges]
    columns = np.array([column for column, _ in slots])
    bits = np.array([bit for _, bit in slots])
    return channel.reconstruct(columns, bits), bits


def nonlinearity(charges, reconstructed, full_scale=FULL_SCALE_FC):
    """INL of each level against the least-squares line, and DNL of each step against that line's step,
    both in % of full scale."""
    charges = np.asarray(charges, dtype=float)
    reconstructed = np.asarray(reconstructed, dtype=float)
    if charges.ndim != 1 or charges.shape != reconstructed.shape or charges.size < 3:
        raise ScanError("charges and reconstructed charges must be equal one-dimensional arrays of three or more")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(reconstructed))):
        raise ScanError("the scan holds a value that is not finite")
    if np.any(np.diff(charges) <= 0):
        raise ScanError("the scan's charges must rise")
    if full_scale <= 0:
        raise ScanError("full scale must be positive")

    slope, intercept = np.polyfit(charges, reconstructed, 1)
    inl = 100 * (reconstructed - (intercept + slope * charges)) / full_scale
    dnl = 100 * (np.diff(reconstructed) - slope * np.diff(charges)) / full_scale
    return inl, dnl, slope, intercept


def worst(values):
    """Index and signed value of the entry of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ScanError("there are no finite values to rank")
    index = int(np.argmax(np.abs(values)))
    return index, float(values[index])


def line_distances_pct(charges_fc, columns_v):
    """Each residue's distance from the least-squares line through all, in % of full scale along that line."""
    charges = np.asarray(charges_fc, dtype=float)
    columns = np.asarray(columns_v, dtype=float)
    slots = [dict(role="line", charge_fc=charge, col_v=column, msb=0) for charge, column in zip(charges, columns)]
    if charges.shape != columns.shape:
        raise ScanError("each residue needs its charge and its column level")
    try:
        _, deviation = line_deviations(slots)
    except SlotError as error:
        raise ScanError(str(error)) from None
    return 100 * deviation / FULL_SCALE_FC


def model_residue(channel, charges_fc=RESIDUE_CHARGES_FC):
    """The model's column level at each of the residue bench's charges, with the pump disarmed."""
    return np.array([channel.column_v(charge) for charge in charges_fc])


def bench_figure(post_text, sim_text):
    """linearity_pct as the residue bench printed it, refused unless signoff sim took the same figure."""
    printed, taken = PRINTED.findall(post_text), TAKEN.findall(sim_text)
    if len(printed) != 1 or len(taken) != 1:
        raise ScanError(f"the residue run printed {len(printed)} and signoff sim took {len(taken)} linearity "
                        "figures, not one each")
    try:
        value, check = float(printed[0]), float(taken[0])
    except ValueError:
        raise ScanError(f"linearity_pct = {printed[0]} or {taken[0]} is not a number") from None
    if not math.isfinite(value) or value < 0 or not math.isclose(value, check, rel_tol=1e-3):
        raise ScanError(f"the residue bench printed {printed[0]} and signoff sim took {taken[0]}")
    return value


def bench_residue(signoff, folder=RESIDUE_RUN):
    """The residue bench at tt on the extracted core, its slots in order of charge and its figure."""
    log = folder.with_suffix(".log")
    folder.parent.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", CONFIG, "residue", "--corner", "tt", "--samples", "0", "-j", "1", "--out",
               str(folder)]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise ScanError(f"{' '.join(command)} failed, see {log}")
    run = folder / "spec" / "residue" / "tt"
    try:
        check_extracted((run / "cells.spice").read_text(), drawn_leaves((ROOT / CONFIG).read_text()))
        figure = bench_figure((run / "post.log").read_text(), log.read_text())
        slots = sorted((slot for slot in parse_slots((run / "run.log").read_text()) if slot["role"] == "line"),
                       key=lambda slot: slot["charge_fc"])
    except (OSError, EncError, SlotError) as error:
        raise ScanError(f"{error}, see {log}") from None
    if tuple(slot["charge_fc"] for slot in slots) != RESIDUE_CHARGES_FC:
        raise ScanError(f"the residue bench read other charges than {RESIDUE_CHARGES_FC}, see {log}")
    return np.array([slot["col_v"] for slot in slots]), figure


def plot(path, charges, inl, dnl, bits):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 3.8), sharex=True)
    upper.plot(charges, inl, color="tab:blue", linewidth=0.8)
    upper.set_ylabel("INL (% of 42 fC)")
    upper.set_title(f"model at tt, 32 us slot, {COMMAND}", fontsize=9)
    steps = (charges[:-1] + charges[1:]) / 2
    lower.plot(steps, dnl, color="tab:red", linewidth=0.8)
    lower.set_ylabel("DNL (% of 42 fC)")
    lower.set_xlabel("input charge (fC)")
    for axes in (upper, lower):
        axes.axvline(charges[np.argmax(bits)], color="0.6", linewidth=0.6, linestyle="--")
        axes.grid(alpha=0.3)
        axes.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%.3f"))
        axes.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"generated by {COMMAND} from the model"})
    plt.close(figure)


def figures(charges, reconstructed, bits, inl, dnl):
    """Name, value in % of full scale and input charge of each figure of the scan."""
    errors = 100 * (reconstructed - charges) / FULL_SCALE_FC
    inl_index, inl_worst = worst(inl)
    dnl_index, dnl_worst = worst(dnl)
    error_index, error_worst = worst(errors)
    first = int(np.argmax(bits))
    return [
        ("worst INL against the least-squares line", inl_worst, f"{charges[inl_index]:.3f}"),
        ("worst DNL against the line's step", dnl_worst, f"{charges[dnl_index]:.3f} to {charges[dnl_index + 1]:.3f}"),
        ("worst reconstructed charge less the input", error_worst, f"{charges[error_index]:.3f}"),
        ("the same, last level that does not pump", errors[first - 1], f"{charges[first - 1]:.3f}"),
        ("the same, first level that pumps", errors[first], f"{charges[first]:.3f}"),
    ]


def compare(model, transistors):
    """The model's figure against the transistors', in % of 42 fC, as words."""
    difference = model - transistors
    if abs(difference) < 5e-5:
        return "the same as"
    return f"{abs(difference):.4f}% of 42 fC {'over' if difference > 0 else 'under'}"


def record(parameters, channel, charges, bits, dnl, rows, slope, intercept, residue):
    first = int(np.argmax(bits))
    table = "\n".join(f"| {name} | {value:+.4f} | {charge} |" for name, value, charge in rows)
    if worst(dnl)[0] + 1 == first:
        largest = "The largest step is the one at which the pump first fires."
    else:
        largest = "The largest step is not the one at which the pump first fires."
    model_worst = worst(residue["model"])[1]
    inl_worst = rows[0][1]
    residue_rows = "\n".join(f"| {charge:g} | {model:+.4f} | {bench:+.4f} |" for charge, model, bench
                              in zip(RESIDUE_CHARGES_FC, residue["model"], residue["bench"]))

    blocks = [
        f"Generated by `{COMMAND}`, which runs `python3 -m chiq.linearity`.",
        "# Linearity of the reconstructed charge",
        f"The model channel at its typical parameters, which are {TYPICAL_RUN}, reconstructs the charge of "
        f"{LEVELS} evenly spaced levels from 0 to {FULL_SCALE_FC:g} fC, one noiseless 32 us slot (code {CODE}) "
        "each. It uses the column level, the pump bit, the residue line through the slots at 2 and 20 fC "
        f"({1e3 * channel.residue_line[0]:.2f} mV/fC) and the pump height ({parameters.pump_fc:g} fC). The "
        "column level is a polynomial of fourth order in the preamplifier's output whose terms the model bench "
        "fitted to the transistors' residue with the pump disarmed, so the scan carries the transistors' "
        "curvature. Every figure in this section comes from the model.",
        "INL is taken against the least-squares line through all levels, whose slope is "
        f"{slope:.5f} and whose offset is {intercept * 1e-15 / ELECTRON:+.1f} e-. DNL is each step's departure "
        f"from that line's step. Both are given in % of {FULL_SCALE_FC:g} fC.",
        "| Figure | % of 42 fC | Input charge (fC) |\n|---|---|---|\n" + table,
        f"The pump fires from {charges[first]:.3f} fC upwards. {largest} The residue line is a chord of the "
        "column's transfer, so the error bows between the gain slots and grows past them, and it falls back "
        "when the pump returns the residue towards the rest level.",
        "## Against the transistors",
        f"The residue bench at tt (`signoff sim {CONFIG} residue --corner tt --samples 0` on commit "
        f"{residue['commit']}) holds the pump disarmed and reads nine 32 us slots from -2 to 31 fC. It simulates "
        "the extracted netlists of the drawn leaves (preamp, reset, pump cell and comparator) and the schematics "
        "of the filter, CDS and bias. Its figure is the worst distance of a residue from the least-squares line "
        f"through all nine, {residue['figure']:.4f}% of 42 fC. The model gives {abs(model_worst):.4f}% at the same "
        f"charges in the same slot, {compare(abs(model_worst), residue['figure'])} the transistors' figure.",
        f"The model's worst INL over the scan above, {inl_worst:+.4f}%, is "
        f"{compare(abs(inl_worst), residue['figure'])} the residue bench's figure. The two are not the same "
        f"measure. The scan's residues stay between 0 and {charges[first - 1]:.0f} fC, because the pump returns "
        "larger charges to the lower part of the swing, while the residue bench's figure includes the ends of "
        "the residue's range at -2 and 31 fC.",
        "The distance of each residue from its line, in % of 42 fC, is as follows. The model was fitted in "
        "16 us slots (code 3), the residue bench reads 32 us slots, and a difference between the two columns "
        "includes that change of slot.",
        "| Charge (fC) | Model | Transistors |\n|---|---|---|\n" + residue_rows,
        "![INL and DNL against input charge](linearity.png)",
    ]
    return markdown(blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(description="linearity of the model, checked against the residue bench at tt")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    arguments = parser.parse_args(argv)

    try:
        parameters = Parameters.typical()
        channel = Channel(parameters, CODE)
        charges = np.linspace(0.0, FULL_SCALE_FC, LEVELS)
        reconstructed, bits = scan(channel, charges)
        if not bits.any() or bits.all():
            raise ScanError("the scan must hold levels on both sides of the pump threshold")
        inl, dnl, slope, intercept = nonlinearity(charges, reconstructed)
        rows = figures(charges, reconstructed, bits, inl, dnl)
        model = line_distances_pct(RESIDUE_CHARGES_FC, model_residue(channel))
    except (ModelError, ScanError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"model at tt, {LEVELS} levels over 0 to {FULL_SCALE_FC:g} fC, 32 us slot, in % of 42 fC")
    for name, value, charge in rows:
        print(f"{name}: {value:+.4f}% at {charge} fC")

    try:
        commit = tree_commit(ROOT)
        columns, figure = bench_residue(arguments.signoff)
        bench = line_distances_pct(RESIDUE_CHARGES_FC, columns)
        if not math.isclose(abs(worst(bench)[1]), figure, rel_tol=2e-3, abs_tol=2e-4):
            raise ScanError(f"the residue bench's slots give {abs(worst(bench)[1]):.4f}%, not its {figure}%")
    except (OSError, ValueError, ScanError) as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    print(f"residue from -2 to 31 fC with the pump disarmed, worst distance from its line: model "
          f"{abs(worst(model)[1]):.4f}%, residue bench at tt {figure:.4f}% of 42 fC")

    residue = dict(model=model, bench=bench, figure=figure, commit=commit)
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record(parameters, channel, charges, bits, dnl, rows, slope, intercept, residue))
    plot(PLOT, charges, inl, dnl, bits)
    return 0


if __name__ == "__main__":
    sys.exit(main())
