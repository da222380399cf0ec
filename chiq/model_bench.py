import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from chiq.model import CODES, FULL_SCALE_FC, GAIN_CHARGES_FC, Channel, ModelError, Parameters
from chiq.noise import ACQUISITION, cds_capacitor_sizes, probe_lines
from chiq.reconstruct import residue_linearity
from chiq.slots import SlotError, parse_slots, whole
from chiq.threshold import TrialError, parse_trials, threshold
from chiq.weighting import BOLTZMANN, ELECTRON

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
LEAVES = ("chiq_preamp", "chiq_reset", "chiq_comparator", "chiq_pump", "chiq_lpf", "chiq_cds", "chiq_bias")
# ngspice lowers the case of a netlist's paths, so the controller is copied beside the decks
CONTROLLER = "build/rtl/chiq_ctrl_cosim.vvp"
CONTROLLER_COPY = "controller.vvp"
FAILED_RUN = re.compile(r"^\s*error|unable to open|mismatched xspice", re.M | re.I)
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.I)
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# The model is compared in 16 us slots, which take half the time of 32 us slots on the extracted core.
CODE = 3
AGREEMENT_CHARGES = (0, 3, 12, 21, 25, 27.5, 33, 41)
READ_END_CYCLES = 37

# The first slot after the idle reads about 19 mV high and the second still 1 to 2.5 mV, so the residue's
# transfer is read from the third slot on.
TRANSFER_LEADS = 2
TRANSFER_CHARGES_FC = (-2.0, 2.0, 10.0, 20.0, 26.0, 31.0)

# The threshold in 16 us slots lies between 25.4 and 27.6 fC over the corners, so the bisection starts on a
# bracket of the shared width around them, which five halvings take to 0.1 fC.
THRESHOLD_BRACKET = {"let low = 24.4": "let low = 24.9", "let high = 27.6": "let high = 28.1"}
NOISE_SENSORS_PF = (2, 4)
NOISE_BAND_HZ = (1e3, 1e6)
THRESHOLD_RESOLUTION_FC = 0.1


class BenchError(RuntimeError):
    pass


def inline(path):
    """A project deck's lines with its includes of project files written out, leaves left to the netlist."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line.replace(f"$ROOT/{CONTROLLER}", f"./{CONTROLLER_COPY}").replace("$ROOT", str(ROOT)))
            continue
        target = match.group(1)
        if target.startswith("cells/") and Path(target).stem in LEAVES:
            continue
        lines.extend(inline(ROOT / target))
    return lines


def deck(title, body_lines):
    """A whole deck for this corner, title first, then the run's header and netlist and the kit cells."""
    header = [f"* {title}",
              f".include {os.environ['SIGNOFF_HEADER']}",
              f".include {os.environ['SIGNOFF_NETLIST']}",
              f".include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}"]
    body = [line for line in body_lines if line.strip().lower() != ".end"]
    return "\n".join(header + body + [".end", ""])


def project_deck(name):
    """One of the project's block benches, its title line dropped."""
    lines = inline(ROOT / "benches" / f"{name}.sp")
    return deck(f"model bench, {lines[0]}", lines[1:])


def threshold_deck():
    """The threshold bisection of the project's threshold bench in a slot of the compared code, from a bracket of
    the same width about the thresholds of that code, which the bisection moves on by its width if the
    threshold lies outside."""
    lines = [f".param u = {CODE + 1}", ".param lead = 0", *inline(ROOT / "benches" / "threshold_slot.inc")]
    for old, new in THRESHOLD_BRACKET.items():
        found = [index for index, line in enumerate(lines) if line.strip() == old]
        if len(found) != 1:
            raise BenchError(f"the threshold bisection has {len(found)} lines {old!r}, not one")
        lines[found[0]] = new
    return deck(f"model bench, pump threshold in a slot of code {CODE}", lines)


def start(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(folder, name, process):
    status = process.wait()
    text = (folder / f"{name}.log").read_text()
    if status != 0 or FAILED_RUN.search(text):
        raise BenchError(f"ngspice failed on {name}.sp, see {folder / name}.log")
    return text


def run(folder, name, text):
    return finish(folder, name, start(folder, name, text))


def figures(text, names):
    """Named figures printed as 'name = value', each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} is printed twice")
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"cannot read {line.strip()!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not printed: {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise BenchError(f"not a number: {', '.join(bad)}")
    return found


def slot_deck(charges, roles, extra_saves="", armed=True):
    """The whole channel under its controller, read out as the chain bench reads it."""
    pulses = [f"xpulse{n} in sensor_pulse q={charge:g} n={n}" for n, charge in enumerate(charges)]
    disarm = [] if armed else [".param armed = 0"]

    # the run ends a little after the last slot's readout, since nothing later is read
    lines = [f".param code = {CODE}", *inline(ROOT / "benches" / "channel.inc"), *disarm, *pulses,
             f".tran 20n {{t0+{len(charges) - 1}*slot+{READ_END_CYCLES}*u*tc}}",
             ".control", "set num_threads=1", f"save col msb valid {extra_saves}".strip(), "run",
             "compose charges values " + " ".join(f"({charge:g})" for charge in charges),
             "set roles = ( " + " ".join(roles) + " )",
             *inline(ROOT / "benches" / "slot_readout.inc")]
    return lines


def transfer_deck():
    """The residue over its range with the pump disarmed after the lead slots, the hold node read beside the
    column."""
    charges = (*(0.0 for _ in range(TRANSFER_LEADS)), *TRANSFER_CHARGES_FC)
    roles = (*("lead" for _ in range(TRANSFER_LEADS)), *("transfer" for _ in TRANSFER_CHARGES_FC))
    lines = slot_deck(charges, roles, "xchannel.xcds.y", armed=False)
    lines += ["let index = 0",
              "foreach charge " + " ".join(f"{charge:g}" for charge in charges),
              "  let at = t0 + index*slot + 36*u*cycle",
              "  meas tran held find v(xchannel.xcds.y) at=$&at",
              "  echo \"held index=$&index y_v=$&held\"",
              "  let index = index + 1",
              "end", ".endc"]
    return deck("model bench, residue transfer with the pump disarmed, and follower gain", lines)


HELD = re.compile(r"^held index=(\S+) y_v=(\S+)\s*$", re.M)


def check_idle_slot(slots):
    """The slot after the controller's idle must read not valid, and every later slot valid."""
    ordered = sorted(slots, key=lambda slot: slot["index"])
    if ordered[0]["valid"] or not all(slot["valid"] for slot in ordered[1:]):
        raise BenchError("only the slot after the idle may read not valid, and it must")


def residue_transfer(text):
    """The transfer slots in order of charge, and the follower's gain between the two gain slots."""
    slots = parse_slots(text)
    check_idle_slot(slots)
    transfer = sorted((slot for slot in slots if slot["role"] == "transfer"), key=lambda slot: slot["charge_fc"])
    leads = [slot for slot in slots if slot["role"] == "lead"]
    charges = [slot["charge_fc"] for slot in transfer]
    if len(leads) != TRANSFER_LEADS or len(slots) != len(leads) + len(transfer):
        raise BenchError(f"the transfer run needs {TRANSFER_LEADS} lead slots and transfer slots only")
    if len(charges) != len(TRANSFER_CHARGES_FC) or not np.allclose(charges, sorted(TRANSFER_CHARGES_FC), rtol=0,
                                                                   atol=1e-9):
        raise BenchError(f"the transfer run read the charges {charges}, not {sorted(TRANSFER_CHARGES_FC)}")
    if any(slot["msb"] for slot in slots):
        raise BenchError("a slot pumped, so the pump was not disarmed")
    if not all(math.isfinite(slot["col_v"]) for slot in transfer):
        raise BenchError("a transfer slot's column level is not a number")

    held = {}
    for index, value in HELD.findall(text):
        try:
            held[whole(index)] = float(value)
        except ValueError:
            raise BenchError(f"cannot read the hold node of slot {index}: {value}") from None
    low, high = (min(transfer, key=lambda slot: abs(slot["charge_fc"] - charge)) for charge in GAIN_CHARGES_FC)
    if set(held) != {slot["index"] for slot in slots} or not all(math.isfinite(v) for v in held.values()):
        raise BenchError("the transfer run did not read the hold node in every slot")
    if held[high["index"]] == held[low["index"]]:
        raise BenchError("the hold node did not move between the gain slots")
    follower = (high["col_v"] - low["col_v"]) / (held[high["index"]] - held[low["index"]])
    if not 0 < follower <= 1.05:
        raise BenchError(f"follower gain {follower:.4g} is out of range")
    return transfer, follower


def fit_transfer(channel, charges_fc, columns_v):
    """Offset, gain and the square, cube and fourth-power terms of the column in the model's preamp output, by
    least squares, and the worst slot's distance from the fit in fC along the chord through the gain slots."""
    charges = np.asarray(charges_fc, dtype=float)
    columns = np.asarray(columns_v, dtype=float)
    if charges.ndim != 1 or charges.shape != columns.shape or charges.size < 6:
        raise BenchError("the transfer needs six or more slots, each with its charge and column level")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(columns))):
        raise BenchError("a transfer slot is not a number")
    output = np.array([channel.preamp_output_v(charge) for charge in charges])
    basis = np.column_stack([output**power for power in range(5)])
    terms, *_ = np.linalg.lstsq(basis, columns, rcond=None)
    offset, gain, quadratic, cubic, quartic = terms
    if not gain > 0:
        raise BenchError(f"the column's gain {gain:.4g} in the preamp output is not positive")
    fitted = basis @ terms
    low, high = (np.argmin(np.abs(charges - charge)) for charge in GAIN_CHARGES_FC)
    chord = (fitted[high] - fitted[low]) / (charges[high] - charges[low])
    worst = float(np.max(np.abs(columns - fitted)) / chord)
    return dict(column_offset_v=offset, column_gain=gain, column_quadratic_per_v=quadratic / gain,
                column_cubic_per_v2=cubic / gain, column_quartic_per_v3=quartic / gain), worst


NOISE_CONTROL = """\
.control
set num_threads=1
op
let vpre_level = v(vpre)
let input_level = v(in)
echo "operating point with out at vpre: vpre $&vpre_level V, input $&input_level V"

* series noise referred to the input as a current, for the two sensors
noise v(out) iinput dec 20 {band_low:g} {band_high:g}
setplot noise1
wrdata {folder}/input_noise_first inoise_spectrum
alter csensor = {second}p
noise v(out) iinput dec 20 {band_low:g} {band_high:g}
setplot noise3
wrdata {folder}/input_noise_second inoise_spectrum
alter csensor = {sensor}p

* charge gain and open-loop gain at rest, out and in at 10 Hz
ac lin 1 10 10
let cf_effective_ff = 1e15 / (abs(v(out)) * 2 * pi * 10)
let gain_rest_db = db(v(out) / v(in))
echo "cf_effective_ff = $&cf_effective_ff"
echo "gain_rest_db = $&gain_rest_db"
let level_29fc = 29 / cf_effective_ff
set level_29fc = $&level_29fc

* closed-loop pole of the charge amplifier with the sensor
ac dec 50 1e3 1e10
let charge_gain = abs(v(out)) * real(frequency)
let preamp_level = charge_gain[0] / sqrt(2)
meas ac preamp_corner when charge_gain=$&preamp_level fall=1
let preamp_tau_ns = 1e9 / (2 * pi * preamp_corner)
echo "preamp_tau_ns = $&preamp_tau_ns"

* clamp and hold capacitance
ac lin 1 1e3 1e3
let clamp_pf = abs(i(vprobe_clamp)) / (2 * pi * 1e3) * 1e12
let hold_pf = abs(i(vprobe_hold)) / (2 * pi * 1e3) * 1e12
echo "clamp_pf = $&clamp_pf"
echo "hold_pf = $&hold_pf"

* filter time constant of each code, from the 3 dB point of filtered against out
{codes}
* open-loop gain with out at 29 fC over vpre
alter vtarget dc = $level_29fc
op
ac lin 1 10 10
let gain_29fc_db = db(v(out) / v(in))
echo "gain_29fc_db = $&gain_29fc_db"
.endc
"""

CODE_LINES = """\
alter vcode0 dc = {level0:g}
alter vcode1 dc = {level1:g}
alter vcode2 dc = {level2:g}
alter vlong dc = {long:g}"""

TAU_LINES = """\
ac dec 100 1e3 1e9
let ratio = abs(v(filtered) / v(out))
let corner_level = ratio[0] / sqrt(2)
meas ac corner when ratio=$&corner_level fall=1
let tau_ns = 1e9 / (2 * pi * corner)
echo "tau code={code} tau_ns=$&tau_ns"
"""


def code_lines(code, supply):
    bits = [(code >> bit) & 1 for bit in range(3)]
    return CODE_LINES.format(long=supply * (code > 0), **{f"level{bit}": supply * bits[bit] for bit in range(3)})


def noise_deck(folder, sizes, supply):
    codes = "\n".join(code_lines(code, supply) + "\n" + TAU_LINES.format(code=code) for code in CODES)
    circuit = ACQUISITION.format(code=7, clamp=0, hold=1, sensor=NOISE_SENSORS_PF[0], held_output="",
                                 probes=probe_lines(sizes, 7))
    control = NOISE_CONTROL.format(sensor=NOISE_SENSORS_PF[0], second=NOISE_SENSORS_PF[1], folder=folder,
                                   band_low=NOISE_BAND_HZ[0], band_high=NOISE_BAND_HZ[1], codes=codes)
    return deck("model bench, input noise, filter and CDS capacitors", (circuit + control).splitlines())


TAU = re.compile(r"^tau code=(\S+) tau_ns=(\S+)\s*$", re.M)


def filter_taus(text):
    taus = {int(float(code)): float(value) for code, value in TAU.findall(text)}
    if sorted(taus) != list(CODES) or not all(math.isfinite(tau) and tau > 0 for tau in taus.values()):
        raise BenchError(f"filter time constants not read for every code: {taus}")
    return tuple(taus[code] for code in CODES)


def read_density(path):
    """Frequency and input-referred current density from an ngspice wrdata file."""
    try:
        table = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] < 2 or table.shape[0] < 10:
        raise BenchError(f"{path} holds no noise spectrum")
    frequency, density = table[:, 0], table[:, 1]
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BenchError(f"{path} holds a density that is not positive")
    return frequency, density


def series_fit(frequency, current_density):
    """White and flicker parts of the input charge density, S(f) = white + flicker / f, in C^2/Hz."""
    charge = (current_density / (2 * np.pi * frequency)) ** 2
    design = np.column_stack([np.ones_like(frequency), 1 / frequency]) / charge[:, None]
    (white, flicker), *_ = np.linalg.lstsq(design, np.ones_like(frequency), rcond=None)
    if not white > 0 or flicker < 0:
        raise BenchError(f"the input noise does not fit white plus 1/f: {white:.3g}, {flicker:.3g}")
    return white, flicker


def amplifier_capacitance(white_first, white_second, first_pf, second_pf):
    """Input capacitance beside the sensor, from the series white charge noise at two sensors."""
    ratio = math.sqrt(white_second / white_first)
    if not ratio > 1:
        raise BenchError("the larger sensor did not raise the series noise")
    amplifier = (second_pf - ratio * first_pf) / (ratio - 1)
    if not amplifier > 0:
        raise BenchError(f"amplifier input capacitance {amplifier:.3g} pF is not positive")
    return amplifier


def measure(folder):
    """Every parameter of the model at this corner, from the block runs."""
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    temperature = float(os.environ["SIGNOFF_TEMP"])
    leakage_pa = float(os.environ["SIGNOFF_ILEAK"]) * 1e12
    sizes = cds_capacitor_sizes(netlist)
    shutil.copyfile(ROOT / CONTROLLER, folder / CONTROLLER_COPY)

    # the slots take longest, so they run beside the block runs
    roles = ["lead"] + ["check"] * (len(AGREEMENT_CHARGES) - 1)
    slots = start(folder, "slots", deck("model bench, whole channel", slot_deck(AGREEMENT_CHARGES, roles) + [".endc"]))
    transfer_run = start(folder, "transfer", transfer_deck())

    pump = figures(run(folder, "pump", project_deck("pump")), ("pump_fc",))
    comparator = figures(run(folder, "comparator", project_deck("comparator")), ("trip_delay_ns",))
    trials = parse_trials(run(folder, "threshold", threshold_deck()))
    noise_text = run(folder, "noise", noise_deck(folder, sizes, float(os.environ["SIGNOFF_VDD"])))
    preamp = figures(noise_text, ("cf_effective_ff", "gain_rest_db", "gain_29fc_db", "preamp_tau_ns", "clamp_pf",
                                  "hold_pf"))
    white_first, flicker_first = series_fit(*read_density(folder / "input_noise_first"))
    white_second, _ = series_fit(*read_density(folder / "input_noise_second"))
    amplifier_pf = amplifier_capacitance(white_first, white_second, *NOISE_SENSORS_PF)
    transfer, follower = residue_transfer(finish(folder, "transfer", transfer_run))

    # series densities referred back to a voltage at the input through the total capacitance
    total_f = (NOISE_SENSORS_PF[0] + amplifier_pf) * 1e-12

    # 1/G = Cf + Ctot/A for a charge gain G, so Cf follows from the measured gain
    open_loop = 10 ** (preamp["gain_rest_db"] / 20)
    feedback_ff = preamp["cf_effective_ff"] - total_f * 1e15 / open_loop

    values = dict(
        sensor_pf=float(NOISE_SENSORS_PF[0]), amplifier_pf=amplifier_pf, feedback_ff=feedback_ff,
        open_loop_gain_db=preamp["gain_rest_db"], open_loop_gain_29fc_db=preamp["gain_29fc_db"],
        column_gain=1.0, column_offset_v=0.0, column_quadratic_per_v=0.0, column_cubic_per_v2=0.0,
        column_quartic_per_v3=0.0, threshold_fc=threshold(trials, THRESHOLD_RESOLUTION_FC),
        pump_fc=pump["pump_fc"], comparator_delay_ns=comparator["trip_delay_ns"], leakage_pa=leakage_pa,
        series_white_nv=math.sqrt(white_first) / total_f * 1e9,
        series_flicker_nv=math.sqrt(flicker_first) / total_f * 1e9,
        preamp_tau_ns_per_pf=preamp["preamp_tau_ns"] / (total_f * 1e12), sampled_e=0.0,
        filter_tau_ns=filter_taus(noise_text), temperature_c=temperature)

    # the column's terms carry the measured residue through the model's preamp
    preamp_only = Channel(Parameters.from_mapping(values), CODE)
    column, fit_fc = fit_transfer(preamp_only, [slot["charge_fc"] for slot in transfer],
                                  [slot["col_v"] for slot in transfer])
    values.update(column)
    residue_gain = Channel(Parameters.from_mapping(values), CODE).residue_line[0]

    kelvin = temperature + 273.15
    sampled_v2 = BOLTZMANN * kelvin * (1 / (preamp["hold_pf"] * 1e-12)
                                       + 1 / ((preamp["clamp_pf"] + preamp["hold_pf"]) * 1e-12))
    values["sampled_e"] = math.sqrt(sampled_v2) * follower / (residue_gain * 1e15) / ELECTRON
    parameters = Parameters.from_mapping(values)
    return parameters, transfer, fit_fc, finish(folder, "slots", slots)


def agreement(parameters, slots, code=CODE):
    """Worst difference between the transistors' and the model's reconstructed charge, in fC, and each slot."""
    channel = Channel(parameters, code)
    rows = []
    for slot in slots:
        if slot["role"] == "lead":
            continue
        transistors = float(channel.reconstruct(slot["col_v"], slot["msb"]))
        column, msb = channel.slot(slot["charge_fc"])
        model = float(channel.reconstruct(column, msb))
        rows.append(dict(slot, model_col_v=column, model_msb=msb, transistors_fc=transistors, model_fc=model,
                         difference_fc=transistors - model))
    if not rows:
        raise BenchError("no slot to compare")
    return max(abs(row["difference_fc"]) for row in rows), rows


def line_distance_pct(charges_fc, columns_v):
    """Worst distance of a residue from the least-squares line through all, the residue bench's figure."""
    slots = [dict(role="line", charge_fc=charge, col_v=column, msb=0) for charge, column in zip(charges_fc, columns_v)]
    return 100 * residue_linearity(slots)[1] / FULL_SCALE_FC


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        parameters, transfer, fit_fc, slot_text = measure(folder)
        slots = parse_slots(slot_text)
        check_idle_slot(slots)
        worst, rows = agreement(parameters, slots)
        channel = Channel(parameters, CODE)
        charges = [slot["charge_fc"] for slot in transfer]
        measured = [slot["col_v"] for slot in transfer]
        modelled = [channel.column_v(charge) for charge in charges]
        transistor_line = line_distance_pct(charges, measured)
        model_line = line_distance_pct(charges, modelled)
    except (KeyError, OSError, ValueError, BenchError, ModelError, SlotError, TrialError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    print("model parameters from this corner's block runs")
    for name, value in vars(parameters).items():
        shown = ", ".join(f"{tau:.4g}" for tau in value) if name == "filter_tau_ns" else f"{value:.5g}"
        print(f"  {name}: {shown}")
    print("residue transfer with the pump disarmed")
    for slot, column in zip(transfer, modelled):
        print(f"  slot {slot['index']} {slot['charge_fc']:6.2f} fC: transistors col {slot['col_v']:.5f} V, "
              f"model col {column:.5f} V")
    print(f"  worst distance from its line, transistors {transistor_line:.4f}%, model {model_line:.4f}% of 42 fC")
    print("reconstructed charge with the pump armed")
    for row in rows:
        print(f"  slot {row['index']} {row['charge_fc']:6.2f} fC: transistors col {row['col_v']:.5f} V msb "
              f"{row['msb']} gives {row['transistors_fc']:.3f} fC, model col {row['model_col_v']:.5f} V msb "
              f"{row['model_msb']} gives {row['model_fc']:.3f} fC")
    print(f"transfer_fit_pct = {100 * fit_fc / FULL_SCALE_FC:.4g}")
    print(f"enc_model_e = {Channel(parameters, 7).enc_e():.4g}")
    print(f"agreement_pct = {100 * worst / FULL_SCALE_FC:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
