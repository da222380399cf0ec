import argparse
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from chiq.document import markdown, tree_commit
from chiq.model import FULL_SCALE_FC, Channel, Parameters

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "chiq.toml"
RUN = ROOT / "build" / "signoff" / "chiq"
OUTPUT = ROOT / "doc" / "datasheet.md"
FIGURES = ROOT / "doc" / "datasheet"
RECORDS = ("enc", "photons", "linearity")
POWER_LINE = re.compile(r"^\s*power_uw\s*=\s*(\S+)\s*$", re.M)
SUPPLY_V = 1.8

# The sign-off command words every status of a configuration of kind models as on the schematic, so each row
# is worded again by what its bench simulates.
CORE = "on the extracted core"
SIMULATED = {
    "model": "on the model",
    "logic": "on the RTL",
    "ctrl_demo": "on the RTL and the kit buffers",
    "flow": "on the routed controller",
}
STATUS = re.compile(r"(\S+)(?: on the schematic)?(.*)")

DESCRIPTION = """\
chiq is a charge-integrating readout channel for one column of a rolling-shutter X-ray pixel sensor with 2 pF
of sensor capacitance, on SKY130 at 1.8 V. A PMOS-input telescopic cascode preamplifier integrates the charge on
a 45 fF MIM feedback capacitor. When its output crosses a charge-referred threshold near 26 fC, an asynchronous
pump removes about half the full scale at the input and a flip-flop keeps the decision as the MSB, so the full
scale of 42 fC fits the preamplifier's swing. The residue passes a switched res_high_po low-pass filter and a clamp CDS, and a source
follower drives it onto the column. A SystemVerilog controller times slots of 4 to 32 us."""

DIAGRAM = """\
```
            vpump   agnd
              |      |
            [pump: Cp, gates] <----------------------------------+
              |                                                  | q
 sensor ------+--[preamp, Cf]--+--[lpf: R, C by tau]--[cds: C1, C2, follower]--> col
 2 pF, ileak  |                |                                 |
           [reset: rst pre fb] +--[comparator, C_r, I_th]--[and2 arm]--[dfrtp latch]--> pump_bit
 iref --> [bias] --> vsink vbn vbp vthreshold vcp vpre
 controller --> kit buffers --> rst pre fb clr arm refclr refchg s1 s2 tau[2:0]
```"""

PINS = """\
| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.7 to 1.9 V and ground |
| agnd, vpump | input | pump references, 0 V and 1.2 V |
| iref | input | 2 uA reference current, sunk from vdd |
| in | input | sensor node, preamplifier input |
| col | output | follower output onto the 2 pF column |
| rst, pre, fb, clr, arm, refclr, refchg, s1, s2 | input | controller phases, 1.8 V logic |
| tau[2:0] | input | filter time constant, the slot code |
| pump_bit | output | pump latch, read as the MSB |"""

CONDITIONS = """\
| Condition | Value |
|---|---|
| supply | 1.7 to 1.9 V, 1.8 V typical |
| supply noise | a change of vdd between the two CDS samples reads as the sensor capacitance times that change, 2 fC per mV with the 2 pF sensor, so the ENC holds only with vdd noise in the band of the CDS well under that of the ENC |
| temperature | -20 to 85 C |
| reference current | 2 uA |
| pump reference | 1.2 V against agnd |
| sensor | 2 pF with 10 pA of leakage |
| clock | 10 MHz |
| slot | 4(k+1) us for slot code k of 0 to 7 |
| full scale | 42 fC, 262 ke- |
| power-up | vdd, agnd, vpump and the 2 uA reference present, and the 10 MHz clock running, before rst_n rises |
| start-up | the controller holds the channel in reset for 12 us (120 clock cycles) after rst_n, whatever run does |
| first slot | the first slot after rst_n, and the first after run rises again, reads not valid, and its data is discarded. A change of slot code takes effect at the next slot, which reads valid |
| run | may rise with rst_n or at any time after it, and a fall of run ends the slot under way and returns the channel to reset |"""


# The input sits a fixed Vsg under vdd, so supply noise reaches the sensor node directly.
SUPPLY_NOISE = """\
A change of vdd between the two CDS samples reads as the sensor capacitance times that change (2 fC per mV with
the 2 pF sensor), so the ENC holds only with vdd noise in the band of the CDS well under that of the ENC. The ENC
figures assume a noiseless supply."""


class DatasheetError(RuntimeError):
    pass


def read_values(path):
    """Rows of the sign-off run's figure table, each with its corner, value, unit and netlist."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"no figures from a sign-off run: {error}") from None
    needed = {"row", "where", "value", "unit", "netlist"}
    if not rows or not needed <= set(rows[0]):
        raise DatasheetError(f"{path} does not hold the columns {sorted(needed)}")
    return rows


def read_table(path):
    """The run's result table as markdown lines, heading first."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.startswith("|")]
    except OSError as error:
        raise DatasheetError(f"no result table from a sign-off run: {error}") from None
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no result rows")
    return lines


def row_benches(path, root=ROOT):
    """The bench of each row of a configuration and its includes, by the row's words in the table and its name."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"no sign-off configuration: {error}") from None
    includes = config.get("include", [])
    benches = {}
    for include in [includes] if isinstance(includes, str) else includes:
        benches.update(row_benches(root / include, root))
    for spec in config.get("spec", []):
        if "figure" not in spec or "name" not in spec:
            raise DatasheetError(f"a row of {path} has no name or figure")
        bench = spec["figure"].split(".")[0]
        benches[spec["name"]] = bench
        benches[spec.get("about", spec["name"])] = bench
    return benches


def simulated_status(status, bench):
    match = STATUS.fullmatch(status)
    if not match or not match.group(1):
        raise DatasheetError(f"the status {status!r} has no verdict")
    verdict, remark = match.groups()
    return f"{verdict} {SIMULATED.get(bench, CORE)}{remark}"


def reword_statuses(table, benches):
    """The result table with each status worded by what its row simulated."""
    heading = [cell.strip() for cell in table[0].strip().strip("|").split("|")]
    if "Row" not in heading or "Status" not in heading:
        raise DatasheetError("the result table has no Row or Status column")
    row, status = heading.index("Row"), heading.index("Status")
    lines = table[:2]
    for line in table[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(heading):
            raise DatasheetError(f"the result row {line!r} does not match the heading")
        if cells[row] not in benches:
            raise DatasheetError(f"no row of the configuration reads {cells[row]!r}")
        cells[status] = simulated_status(cells[status], benches[cells[row]])
        lines.append("| " + " | ".join(cells) + " |")
    return lines


def read_verdict(path):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"no report from a sign-off run: {error}") from None
    verdict = report.get("verdict")
    if not isinstance(verdict, str):
        raise DatasheetError(f"{path} has no verdict")
    return verdict


def figure(rows, name, corner="tt"):
    found = [row for row in rows if row["row"] == name and row["where"] == corner]
    if len(found) != 1:
        raise DatasheetError(f"the run has {len(found)} figures of {name} at {corner}")
    return float(found[0]["value"])


def worst_figure(rows, name):
    """Corner and value of a row's figure of largest magnitude over the run's corners, refusing a garbled one."""
    found = [row for row in rows if row["row"] == name]
    if not found:
        raise DatasheetError(f"the run has no figure of {name}")
    values = []
    for row in found:
        try:
            value = float(row["value"])
        except ValueError:
            raise DatasheetError(f"{name} at {row['where']} is {row['value']!r}, not a number") from None
        if value != value:
            raise DatasheetError(f"{name} at {row['where']} is not a number")
        values.append((abs(value), row["where"], value))
    _, corner, value = max(values)
    return corner, value


def transistor_figures(rows):
    """The sign-off run's ENC and residue linearity at tt and at their worst corner, worded for the records."""
    enc_tt = figure(rows, "enc")
    enc_corner, enc_worst = worst_figure(rows, "enc")
    line_corner, line_worst = worst_figure(rows, "residue_linearity")
    line_corners = sorted({row["where"] for row in rows if row["row"] == "residue_linearity"})
    enc = (f"Beside the model's ENC, the noise bench of the sign-off run gives {enc_tt:.1f} e- at tt with the 2 pF "
           f"sensor in 32 us slots, and {enc_worst:.1f} e- at {enc_corner}, the worst corner (transistors on the "
           "extracted core, estimates from .noise, row enc).")
    linearity = (f"Beside the model's INL, the residue bench of the sign-off run, at {' and '.join(line_corners)}, "
                 f"holds the residue within {line_worst:.4g}% of 42 fC of its line at {line_corner}, the worst of "
                 "them, from -2 to 31 fC with the pump disarmed (transistors on the extracted core, row "
                 "residue_linearity). The record of `make corners` gives every corner, and the linearity record "
                 "the residue bench at tt beside the model.")
    return enc, linearity


def controller_power_uw(run):
    logs = sorted((run / "spec" / "flow").glob("*/command.log"))
    values = [float(match) for log in logs for match in POWER_LINE.findall(log.read_text())]
    if len(values) != 1:
        raise DatasheetError(f"the flow bench printed {len(values)} controller powers")
    return values[0]


def record_summary(name):
    """The first table of a model record, and its plot."""
    path = ROOT / "doc" / "records" / f"{name}.md"
    try:
        text = path.read_text()
    except OSError as error:
        raise DatasheetError(f"no model record {name}: {error}") from None
    table = re.search(r"^(\|.*\n)+", text, re.M)
    if not table:
        raise DatasheetError(f"the record {name} holds no table")
    return table.group(0).rstrip("\n")


def transfer_plot(path):
    """Column level and pump bit against input charge, from the model at tt."""
    channel = Channel(Parameters.typical(), 7)
    charges = np.linspace(0, FULL_SCALE_FC, 841)
    levels = np.array([channel.slot(charge) for charge in charges])
    figure_, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(charges, levels[:, 0], color="tab:blue")
    axis.set_xlabel("input charge (fC)")
    axis.set_ylabel("col (V)", color="tab:blue")
    bit = axis.twinx()
    bit.step(charges, levels[:, 1], where="post", color="tab:red")
    bit.set_ylabel("pump bit", color="tab:red")
    bit.set_yticks([0, 1])
    axis.set_title("residue and pump bit, model at tt, 32 us slot")
    figure_.tight_layout()
    figure_.savefig(path)
    plt.close(figure_)


def commit(run):
    """The commit of the work tree that holds the run, with -dirty for uncommitted changes."""
    try:
        return tree_commit(run)
    except OSError as error:
        raise DatasheetError(f"the run folder {error}") from None


def write(run, output):
    rows = read_values(run / "spec" / "values.csv")
    table = reword_statuses(read_table(run / "spec" / "table.md"), row_benches(CONFIG))
    verdict = read_verdict(run / "report.json")
    supply_ua = figure(rows, "supply_current")
    controller_uw = controller_power_uw(run)
    enc_beside, linearity_beside = transistor_figures(rows)
    records = {name: record_summary(name) for name in RECORDS}
    FIGURES.mkdir(parents=True, exist_ok=True)
    transfer_plot(FIGURES / "transfer.png")

    sections = [
        "Generated by `make datasheet`, which runs `python3 -m chiq.datasheet`, from the run of `signoff run "
        f"signoff/chiq.toml` on commit {commit(run)} and the model's records in doc/records.",
        "# chiq datasheet",
        DESCRIPTION,
        "## Block diagram",
        DIAGRAM,
        "## Pins",
        PINS,
        "## Operating conditions",
        CONDITIONS,
        "## Results",
        f"The table below is the sign-off run's own, whose verdict was {verdict}. Each row holds the worst of its "
        "corners, and the rows that CI runs only at the corners that bound them hold those, with every corner in "
        "doc/records/corners.md. The sign-off command words every status of this configuration as on the schematic, so the "
        "status column here names what each row's bench simulated instead. The channel rows are simulated on the "
        "extracted core, which takes the drawn preamplifier, reset, pump cell and comparator from their extracted "
        "layouts and the filter, CDS, bias, latch and drivers from their schematics with estimated wire loads. "
        "The model row compares the model, with the parameters that its bench measured at that corner, against "
        "the same transistors. The controller rows come from the RTL in Icarus, with the kit's buffers at "
        "transistor level for the phase edges, and from the routed controller. The noise figures are estimates "
        "from ngspice's .noise weighted by the filter and the CDS. A row that is not met stands in signoff/pending "
        "with its reason.",
        "\n".join(table),
        SUPPLY_NOISE,
        "## Supply current",
        f"The channel draws {supply_ua:.1f} uA at 1.8 V and tt, counting its six blocks, the pump latch, the arm "
        "gate and the switch drivers (power bench, transistors). The controller's phase generator is shared by "
        f"the columns of an array and is given apart. The routed controller draws {controller_uw:.1f} uW at 10 MHz "
        f"in the kit's typical Liberty corner, {controller_uw / SUPPLY_V:.1f} uA at 1.8 V (flow bench).",
        "## Model records",
        "The model carries each corner's measured gain and curvature, pump height, threshold and noise, and the "
        "model bench compares its reconstructed charge with the transistors at every corner. The records below "
        "come from the model at its typical parameters, with the checks against the transistors that each record "
        "names.",
        "ENC against sensor capacitance and slot, from `make enc`:",
        records["enc"],
        enc_beside,
        "The 8 keV line and a line at the pump threshold, from `make photons`:",
        records["photons"],
        "Linearity over 1024 levels, from `make linearity`:",
        records["linearity"],
        linearity_beside,
        "## Plots",
        "![Residue and pump bit against input charge](datasheet/transfer.png)",
        "![Nonlinearity of the reconstructed charge](records/linearity.png)",
        "![ENC against sensor capacitance and slot](records/enc.png)",
        "![The 8 keV line](records/photons.png)",
        "![The drawn core](core.png)",
        "The transfer plot is drawn by chiq/datasheet.py, the record plots by the record scripts in chiq, and the "
        "core by layout/plot.py.",
    ]
    text = markdown(sections)
    output.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet from the last sign-off run and the model records")
    parser.add_argument("--run", default=str(RUN), help="sign-off run folder")
    parser.add_argument("--output", default=str(OUTPUT))
    arguments = parser.parse_args(argv)
    try:
        write(Path(arguments.run), Path(arguments.output))
    except (DatasheetError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
