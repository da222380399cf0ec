import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from chiq.document import markdown, tree_commit
from chiq.model import TYPICAL_RUN, Channel, ModelError, Parameters

ROOT = Path(__file__).resolve().parents[1]
SENSORS_PF = (1.0, 2.0, 4.0)
CODES = (1, 3, 7)
CHECK_CODE = 7
CHECK_SENSORS_PF = (1.0, 4.0)
CONFIG = "signoff/chiq.toml"
RUNS = ROOT / "build/records"
COMMAND = "make enc"
RECORD = ROOT / "doc/records/enc.md"
PLOT = ROOT / "doc/records/enc.png"

FIGURE = re.compile(r"^enc_e = (\S+)\s*$", re.M)
SENSOR = re.compile(r"^sensor (\S+) pF in place of ", re.M)
TAKEN = re.compile(r"^noise tt: enc_e=([^,\s]+)", re.M)


class EncError(RuntimeError):
    pass


def slot_us(code):
    return 4 * (code + 1)


def fit_line(sensors_pf, values):
    """Least-squares line a + b C through the points, a in the unit of values and b in that unit per pF."""
    sensors = np.asarray(sensors_pf, dtype=float)
    values = np.asarray(values, dtype=float)
    if sensors.ndim != 1 or sensors.shape != values.shape or np.unique(sensors).size < 2:
        raise EncError("a line needs equal arrays of points at two or more sensor capacitances")
    if not (np.all(np.isfinite(sensors)) and np.all(np.isfinite(values))):
        raise EncError("a point of the line is not finite")
    slope, intercept = np.polyfit(sensors, values, 1)
    return float(intercept), float(slope)


def model_rows(parameters):
    rows = []
    for code in CODES:
        values = [Channel(parameters.with_sensor(sensor), code).enc_e() for sensor in SENSORS_PF]
        intercept, slope = fit_line(SENSORS_PF, values)
        residual = max(abs(value - (intercept + slope * sensor)) for sensor, value in zip(SENSORS_PF, values))
        terms = Channel(parameters.with_sensor(2.0), code).noise_terms_e()
        rows.append(dict(code=code, values=values, intercept=intercept, slope=slope, residual=residual, terms=terms))
    return rows


def noise_figure(text, sensor_pf):
    """enc_e of a noise bench's output, which must say that it ran with this sensor."""
    sensors = SENSOR.findall(text)
    if len(sensors) != 1:
        raise EncError(f"the noise output names {len(sensors)} sensors, not the one it ran with")
    try:
        announced = float(sensors[0])
    except ValueError as error:
        raise EncError(f"the noise output names the sensor {sensors[0]}") from error
    if not math.isclose(announced, sensor_pf, rel_tol=1e-9):
        raise EncError(f"the noise output ran with {announced:g} pF, not {sensor_pf:g} pF")

    figures = FIGURE.findall(text)
    if len(figures) != 1:
        raise EncError(f"the noise output holds {len(figures)} enc_e lines, not one")
    try:
        value = float(figures[0])
    except ValueError as error:
        raise EncError(f"enc_e = {figures[0]} is not a number") from error
    if not math.isfinite(value) or value <= 0:
        raise EncError(f"enc_e = {figures[0]} is not a positive figure")
    return value


def drawn_leaves(config_text):
    return [cell["name"] for cell in tomllib.loads(config_text).get("cell", []) if "layout" in cell]


def check_extracted(cells_text, leaves):
    """Refuses a bench netlist in which a drawn leaf is not the extracted one."""
    if not leaves:
        raise EncError("the configuration names no drawn leaf")
    schematic = [leaf for leaf in leaves if not re.search(rf"^\* {leaf}, extracted\b", cells_text, re.M)]
    if schematic:
        raise EncError(f"the noise bench did not simulate the extraction of {', '.join(schematic)}")


def taken_figure(sim_text, figure):
    """Refuses a figure that signoff sim did not take from the bench as well."""
    taken = TAKEN.findall(sim_text)
    if len(taken) != 1:
        raise EncError("signoff sim took no enc_e from the noise bench at tt")
    try:
        value = float(taken[0])
    except ValueError as error:
        raise EncError(f"signoff sim took enc_e={taken[0]}, which is not a number") from error
    if not math.isclose(value, figure, rel_tol=1e-3):
        raise EncError(f"signoff sim took enc_e={taken[0]}, but the bench printed {figure:.4g}")


def transistor_enc(signoff, sensor_pf):
    """enc_e of the noise bench at tt with another sensor, from its own run of signoff sim."""
    name = f"noise_{sensor_pf:g}pf"
    folder = RUNS / name
    log = RUNS / f"{name}.log"
    RUNS.mkdir(parents=True, exist_ok=True)
    command = [signoff, "sim", CONFIG, "noise", "--corner", "tt", "--samples", "0", "-j", "1", "--out", str(folder)]
    environment = dict(os.environ, CHIQ_SENSOR_PF=f"{sensor_pf:g}")
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=ROOT, env=environment, stdout=handle, stderr=subprocess.STDOUT)

    # signoff sim exits with 1 for a failed run and also for a figure that misses its sign-off row, which
    # the 4 pF sensor does against 150 e-. Status 1 is therefore let through, and the figure must then be
    # found both in the bench's own output and in what signoff sim took from it.
    if result.returncode not in (0, 1):
        raise EncError(f"{' '.join(command)} failed with {sensor_pf:g} pF, see {log}")
    run = folder / "spec" / "noise" / "tt"
    try:
        check_extracted((run / "cells.spice").read_text(), drawn_leaves((ROOT / CONFIG).read_text()))
        figure = noise_figure((run / "command.log").read_text(), sensor_pf)
        taken_figure(log.read_text(), figure)
    except EncError as error:
        raise EncError(f"{error} with {sensor_pf:g} pF, see {log}") from error
    return figure


def plot(path, rows, checks):
    figure, axes = plt.subplots(figsize=(4.8, 3.4))
    line = np.linspace(0.0, max(SENSORS_PF) * 1.05, 50)
    for row, color in zip(rows, ("tab:red", "tab:green", "tab:blue")):
        label = f"model, {slot_us(row['code'])} us"
        axes.plot(SENSORS_PF, row["values"], "o", color=color, markersize=4, label=label)
        axes.plot(line, row["intercept"] + row["slope"] * line, color=color, linewidth=0.8)
    axes.plot([sensor for sensor, _, _ in checks], [measured for _, _, measured in checks], "x", color="black",
              markersize=6, label="transistors (.noise), 32 us")
    axes.set_xlabel("sensor capacitance (pF)", fontsize=8)
    axes.set_ylabel("ENC (e- rms)", fontsize=8)
    axes.set_xlim(0, line[-1])
    axes.set_ylim(0, None)
    axes.tick_params(labelsize=7)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, frameon=False)
    axes.set_title(f"model at tt, and .noise at tt on the extracted core, {COMMAND}", fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"generated by {COMMAND} from the model and from "
                                                          "ngspice .noise on the extracted core"})
    plt.close(figure)


def model_table(rows):
    lines = ["| Code | Slot (us) | a (e-) | b (e-/pF) | ENC at 1 pF (e-) | ENC at 2 pF (e-) | ENC at 4 pF (e-) "
             "| Line off its points (e-) |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        values = " | ".join(f"{value:.1f}" for value in row["values"])
        lines.append(f"| {row['code']} | {slot_us(row['code'])} | {row['intercept']:.1f} | {row['slope']:.1f} "
                     f"| {values} | {row['residual']:.1f} |")
    return "\n".join(lines)


def terms_table(rows):
    names = list(rows[0]["terms"])
    lines = ["| Slot (us) | " + " | ".join(f"{name} (e-)" for name in names) + " |",
             "|---|" + "---|" * len(names)]
    for row in rows:
        lines.append(f"| {slot_us(row['code'])} | " + " | ".join(f"{row['terms'][name]:.1f}" for name in names) + " |")
    return "\n".join(lines)


def check_table(checks):
    lines = ["| Sensor (pF) | Model (e-) | Transistors (e-) | Model less transistors |", "|---|---|---|---|"]
    for sensor, model, measured in checks:
        lines.append(f"| {sensor:g} | {model:.1f} | {measured:.1f} | {100 * (model - measured) / measured:+.1f}% |")
    return "\n".join(lines)


def record(rows, checks, commit):
    blocks = [
        f"Generated by `{COMMAND}`, which runs `python3 -m chiq.enc`.",
        "# ENC against sensor capacitance",
        f"The model channel at its typical parameters, which are {TYPICAL_RUN}, gives the ENC as the quadrature "
        "sum of its series "
        "white, series flicker, leakage shot and sampled kT/C terms. A least-squares line a + b C is fitted "
        "over the 1, 2 and 4 pF sensors at each slot. The series terms grow with the whole input capacitance "
        "while the others do not, so the ENC is not exactly straight in C, and the last column gives the "
        "largest distance of the line from its three points. These figures are estimates from the model, "
        "none from the schematic or an extracted layout.",
        model_table(rows),
        "The terms at the 2 pF sensor are as follows.",
        terms_table(rows),
        "## Against the transistors",
        "The 1 and 4 pF points of the 32 us slot are compared with the noise bench at tt, run by "
        f"`signoff sim {CONFIG} noise --corner tt --samples 0` on commit {commit} with CHIQ_SENSOR_PF set to "
        "the sensor in pF. "
        "Its figures are estimates from ngspice's .noise weighted by the filter and the CDS, with kT/C and "
        "leakage terms added. It simulates the extracted netlists of the drawn leaves (preamp, reset, pump cell "
        "and comparator) and the schematics of the filter, CDS and bias. No limit applies to the difference, "
        "which is given in % of the transistors' figure.",
        check_table(checks),
        "![ENC against sensor capacitance](enc.png)",
    ]
    return markdown(blocks)


def main(argv=None):
    parser = argparse.ArgumentParser(description="ENC line of the model, checked against .noise at tt")
    parser.add_argument("--signoff", default="signoff", help="the sign-off command")
    arguments = parser.parse_args(argv)

    try:
        parameters = Parameters.typical()
        rows = model_rows(parameters)
    except (ModelError, EncError) as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1
    print("model at tt, ENC = a + b C over 1, 2 and 4 pF")
    print(f"{'code':>4} {'slot':>6} {'a e-':>7} {'b e-/pF':>8} {'1 pF':>7} {'2 pF':>7} {'4 pF':>7}")
    for row in rows:
        values = " ".join(f"{value:7.1f}" for value in row["values"])
        print(f"{row['code']:>4} {slot_us(row['code']):>3} us {row['intercept']:7.1f} {row['slope']:8.1f} {values}")

    checks = []
    try:
        commit = tree_commit(ROOT)
        for sensor in CHECK_SENSORS_PF:
            model = rows[CODES.index(CHECK_CODE)]["values"][SENSORS_PF.index(sensor)]
            checks.append((sensor, model, transistor_enc(arguments.signoff, sensor)))
    except (OSError, ValueError, EncError) as error:
        print(f"enc: {error}", file=sys.stderr)
        return 1
    print("32 us slot, model at tt against .noise at tt on the extracted core (estimates)")
    for sensor, model, measured in checks:
        print(f"{sensor:g} pF: model {model:.1f} e-, transistors {measured:.1f} e-, "
              f"difference {100 * (model - measured) / measured:+.1f}%")

    RECORD.parent.mkdir(parents=True, exist_ok=True)
    RECORD.write_text(record(rows, checks, commit))
    plot(PLOT, rows, checks)
    return 0


if __name__ == "__main__":
    sys.exit(main())
