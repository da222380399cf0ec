import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from chiq.weighting import (NotConverged, converged_variances, electrons, input_charge_variance, largest,
                            sampled_ktc, shot_charge_variance)

CYCLE = 100e-9
CODES = {"enc_e": 7, "enc_8us_e": 1}
# The density is taken as linear between points, which 50 a decade hold to 0.1% of the variance.
POINTS_PER_DECADE = 50
FIRST_STOP = 1e9
LAST_STOP = 1e13
CONVERGED_SHARE = 0.01
PROBE_FREQUENCY = 1e3
SENSOR_PF = 2.0

GAINS = ("filtered_gain", "sampled_gain", "column_gain", "clamp_capacitance", "hold_capacitance")
# C1 and C2 each have a part that is always in and a part that long_slot adds at codes 1 to 7.
PARTS = {"clamp": ("xc_clamp", "xc_clamp_extra"), "hold": ("xc_hold", "xc_hold_extra")}
LONG_CODES = range(1, 8)
HOLD_SWITCH = ("xcds.xn_hold", "xcds.xp_hold")
HOLD_PART_SWITCHES = ("xcds.xn_hold_extra", "xcds.xn_hold_rest")
CLAMP_SWITCH = ("xcds.xn_clamp",)

# the channel in acquisition, shared with the model bench
ACQUISITION = """\
.param code = {code}
.param clamp = {clamp}
.param hold = {hold}
vsupply vdd 0 {{vdd}}
iiref vdd iref {{iref}}
vhigh high 0 {{vdd}}
vlow low 0 0
vcode0 tau0 0 {{vdd*(code-2*floor(code/2))}}
vcode1 tau1 0 {{vdd*(floor(code/2)-2*floor(code/4))}}
vcode2 tau2 0 {{vdd*floor(code/4)}}
ecode0 tau0_b 0 vdd tau0 1
ecode1 tau1_b 0 vdd tau1 1
ecode2 tau2_b 0 vdd tau2 1
vclamp_switch s1 0 {{vdd*clamp}}
eclamp_switch s1_b 0 vdd s1 1
vhold_on s2 0 {{vdd*hold}}
ehold_off s2_b 0 vdd s2 1
vlong long_slot 0 {{vdd*min(code, 1)}}
elong long_slot_b 0 vdd long_slot 1

xbias vdd 0 iref vsink vbn vbp vthreshold vcp vpre chiq_bias
xpreamp vdd 0 in out plate vsink vbp vcp low high chiq_preamp
xreset vdd 0 in out plate vpre low high low high high low chiq_reset
xpump vdd 0 in 0 0 low high chiq_pump
xcomparator vdd 0 out vbn vthreshold low high low high trip vpre low chiq_comparator
xlpf vdd 0 out filtered vpre high low tau0 tau0_b tau1 tau1_b tau2 tau2_b chiq_lpf
xcds vdd 0 filtered col vbp s1 s1_b s2 s2_b low high low long_slot long_slot_b chiq_cds
csensor in 0 {sensor:g}p
ccolumn col 0 2p
iinput 0 in dc 0 ac 1

* The input has no dc path while Cf holds its charge. This bench-only servo holds out at vpre + target at
* dc through an inductor that is open at every frequency of interest.
vtarget target 0 0
bsense error 0 v = v(out) - v(vpre) - v(target)
rsense error sensed 1e9
csense sensed 0 1
bservo drive 0 v = max(0, min(v(vdd), 0.8 + 1e3*v(sensed)))
lservo drive in 1e12

* The held gates of the preamp and the column source float in acquisition, so inductors give them
* their sampled dc level without adding noise or bandwidth.
lhold_sink xpreamp.sink_held vsink 1e12
lhold_cascode xpreamp.pcascode_held vcp 1e12
lhold_load xpreamp.load_held vbp 1e12
lhold_source xcds.source_held vbp 1e12
{held_output}
{probes}
vprobe_clamp probe_clamp 0 dc 0 ac 1
vprobe_hold probe_hold 0 dc 0 ac 1
"""

DECK = """\
* {title}
.include {header}
.include {netlist}
""" + ACQUISITION + """
.control
set num_threads=1
op
{measure}
* a summary every point keeps each device's density in noise1
noise v({node}) iinput dec {points} 1 {stop:g} 1
setplot noise1
set filetype=binary
write {raw}
.endc
.end
"""

MEASURE = f"""\
ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}
let filtered_gain = abs(v(filtered)) * 2 * pi * {PROBE_FREQUENCY:g}
let sampled_gain = abs(v(xcds.y)) * 2 * pi * {PROBE_FREQUENCY:g}
let column_gain = abs(v(col)) * 2 * pi * {PROBE_FREQUENCY:g}
let clamp_capacitance = abs(i(vprobe_clamp)) / (2 * pi * {PROBE_FREQUENCY:g})
let hold_capacitance = abs(i(vprobe_hold)) / (2 * pi * {PROBE_FREQUENCY:g})
echo "measured{''.join(f' {name}=$&{name}' for name in GAINS)}\""""

# After s2 opens y holds its level on C2 alone, so an inductor gives it that level at dc.
HELD_OUTPUT = "lhold_output xcds.y 0 1e12\n"

MEASURED = re.compile("measured" + "".join(rf" {name}=(\S+)" for name in GAINS))
TERMS = ("acquisition at y, CDS-weighted", "hold kT/C2 at s2 opening", "clamp kT/C at s1 opening",
         "follower and column, y held", "leakage shot")


class NoiseError(RuntimeError):
    pass


def cds_capacitor_sizes(netlist_text):
    """Width and length in um of each part of C1 and C2 in chiq_cds."""
    body = re.search(r"^\.subckt\s+chiq_cds\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise NoiseError("chiq_cds is not in the netlist")
    wanted = {name for names in PARTS.values() for name in names}
    sizes = {}
    for line in body.group(0).splitlines():
        fields = line.split("$")[0].split()
        if not fields or fields[0].lower() not in wanted:
            continue
        name = fields[0].lower()
        settings = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        try:
            size = (float(settings["w"]), float(settings["l"]))
        except (KeyError, ValueError):
            raise NoiseError(f"{name} in chiq_cds has no readable w and l: {line.strip()}") from None
        if not all(np.isfinite(size)) or min(size) <= 0:
            raise NoiseError(f"{name} in chiq_cds has a size that is not positive: {line.strip()}")
        sizes[name] = size
    if set(sizes) != wanted:
        raise NoiseError(f"clamp and hold capacitors not found in chiq_cds, found {sorted(sizes)}")
    return sizes


def capacitors_at(sizes, code):
    """Sizes of the parts of C1 and of C2 that a slot code switches in."""
    if code not in range(8):
        raise NoiseError(f"slot code {code} is not one of 0 to 7")
    count = 2 if code in LONG_CODES else 1
    return {role: [sizes[name] for name in names[:count]] for role, names in PARTS.items()}


def probe_lines(sizes, code):
    """One probe for each part in at the code, in parallel on the probe of C1 or C2."""
    lines = []
    for role, parts in capacitors_at(sizes, code).items():
        for index, (width, length) in enumerate(parts):
            lines.append(f"xprobe_{role}{index} probe_{role} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}")
    return "\n".join(lines)


def read_raw(path):
    """Vector names and values (points by vectors) of a real ngspice raw file, binary or ascii."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"{path} cannot be read: {error}") from error
    for marker in (b"Binary:\n", b"Values:\n"):
        head, found, body = blob.partition(marker)
        if found:
            break
    else:
        raise NoiseError(f"{path} has no data section")

    lines = head.decode("ascii", errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        flags = fields["Flags"].split()
        start = lines.index("Variables:")
        names = [lines[start + 1 + index].split()[1] for index in range(count)]
    except (KeyError, ValueError, IndexError) as error:
        raise NoiseError(f"{path} has a garbled header") from error
    if flags != ["real"] or count < 2 or points < 2:
        raise NoiseError(f"{path} is not a real sweep of several vectors")

    if found == b"Binary:\n":
        if len(body) < 8 * count * points:
            raise NoiseError(f"{path} is cut short")
        values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    else:
        try:
            tokens = np.array(body.split(), dtype=float)
        except ValueError as error:
            raise NoiseError(f"{path} holds a value that is not a number") from error
        if tokens.size != (count + 1) * points:
            raise NoiseError(f"{path} holds {tokens.size} numbers, not {(count + 1) * points}")
        tokens = tokens.reshape(points, count + 1)
        if not np.array_equal(tokens[:, 0], np.arange(points)):
            raise NoiseError(f"{path} has its points out of order")
        values = tokens[:, 1:]
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return names, values


def instance(vector):
    """Cell instance of a device's noise vector, such as xcds.xn_hold for
    onoise.m.xcds.xn_hold.msky130_fd_pr__nfet_01v8 or xbias.xr_vpre for onoise_r.xbias.xr_vpre.x0.rbody."""
    path = re.sub(r"^onoise[._]", "", vector)
    path = re.sub(r"^[a-z]\.", "", path)
    parts = path.split(".")
    return ".".join(parts[:2]) if len(parts) > 2 else path


def device_densities(names, values):
    """Frequency and the density in V^2/Hz of each cell instance from a noise1 plot with device vectors."""
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError("the sweep holds no frequency or no onoise_spectrum")
    frequency = values[:, 0]
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise NoiseError("the sweep's frequency does not rise from above zero")
    total = values[:, names.index("onoise_spectrum")] ** 2

    # ngspice names each generator after its device's vector with a dot or an underscore, so a vector
    # whose name less its last part is also a vector is a generator and is left out.
    listed = set(names)
    densities = {}
    for column, name in enumerate(names):
        if not name.startswith("onoise") or name == "onoise_spectrum":
            continue
        if any(separator in name and name.rsplit(separator, 1)[0] in listed for separator in "._"):
            continue
        device = instance(name)
        densities[device] = densities.get(device, 0) + values[:, column] ** 2
    if not densities:
        raise NoiseError("the sweep holds no device contributions (pts_per_summary missing)")
    if not np.allclose(np.sum(list(densities.values()), axis=0), total, rtol=1e-4, atol=0):
        raise NoiseError("the device contributions do not add up to onoise_spectrum")
    return frequency, densities


def select(densities, prefixes=None, exclude=()):
    """Devices under prefixes (every device without prefixes) less the excluded, which must be there."""
    for name in exclude:
        if name not in densities:
            raise NoiseError(f"{name} is not among the noise contributions")
    chosen = {name: density for name, density in densities.items()
              if (prefixes is None or name.startswith(prefixes)) and name not in exclude}
    if not chosen:
        raise NoiseError("no device is left in the term")
    return chosen


def acquisition_devices(densities):
    # The hold switch is left out because its noise is frozen once, as kT/C2, when s2 opens. In the
    # acquisition density it would be weighted as a difference of two samples, but at s1 opening the
    # clamp freezes the charge of x and y together, which the hold switch only moves between them. The
    # switches of C2's extra part only move charge between its metal3 plate and vss, so the charge that s2
    # freezes on y has the variance kT times all of C2 whatever they do, and they are left out with it.
    return select(densities, exclude=HOLD_SWITCH + HOLD_PART_SWITCHES)


def column_devices(densities):
    return select(densities, prefixes=("xcds.",), exclude=HOLD_SWITCH + CLAMP_SWITCH)


def simulate(folder, name, stop, code, clamp, hold, node, sizes, measure, sensor=SENSOR_PF):
    deck = folder / f"{name}.sp"
    raw = folder / f"{name}.raw"
    log = folder / f"{name}.log"
    deck.write_text(DECK.format(
        title=f"noise {name}", header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        code=code, clamp=clamp, hold=hold, node=node, stop=stop, points=POINTS_PER_DECADE, raw=raw, sensor=sensor,
        held_output="" if hold else HELD_OUTPUT, measure=MEASURE if measure else "",
        probes=probe_lines(sizes, code)))
    raw.unlink(missing_ok=True)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=folder, timeout=600)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I) or not raw.exists():
        raise NoiseError(f"ngspice failed on {deck}, see {log}")

    gains = None
    if measure:
        match = MEASURED.search(text)
        if not match:
            raise NoiseError(f"no measured line in {log}")
        values = [float(value) for value in match.groups()]
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise NoiseError(f"bad measured values {values} in {log}")
        gains = dict(zip(GAINS, values))
    frequency, densities = device_densities(*read_raw(raw))
    if not np.isclose(frequency[-1], stop, rtol=1e-6):
        raise NoiseError(f"{raw} stops at {frequency[-1]:.4g} Hz, not {stop:.4g} Hz")
    return gains, frequency, densities


def sweep(folder, name, pick, interval=None, **deck):
    """Device variances of a term, swept a decade further each time until the top decade holds under
    CONVERGED_SHARE of the term, and refused past LAST_STOP."""
    stop = FIRST_STOP
    while True:
        gains, frequency, densities = simulate(folder, name, stop, **deck)
        try:
            variances, share = converged_variances(frequency, pick(densities), interval, CONVERGED_SHARE)
            return gains, variances, stop, share
        except NotConverged as error:
            if stop >= LAST_STOP:
                raise NoiseError(f"{name} does not converge: {error}") from error
        stop *= 10


def input_terms(acquisition, column, gains, temperature, leakage, interval):
    """Charge variance at the input, in C^2, of each term and of each device."""
    sampled, column_gain = gains["sampled_gain"], gains["column_gain"]

    # The charge that s1 freezes on x and y has at most the variance kT times all their capacitance, which
    # is C1 over the CDS gain. The clamp switch's density at y in the clamp phase is not used, because it
    # gives the voltage before s1 opens and not the charge that stays.
    island = gains["clamp_capacitance"] * gains["filtered_gain"] / sampled
    clamp = input_charge_variance(sampled_ktc(island, temperature), sampled)
    hold = input_charge_variance(sampled_ktc(gains["hold_capacitance"], temperature), sampled)

    devices = {CLAMP_SWITCH[0]: clamp, " with ".join(HOLD_SWITCH): hold}
    for variances, gain in ((acquisition, sampled), (column, column_gain)):
        for device, variance in variances.items():
            devices[device] = devices.get(device, 0) + input_charge_variance(variance, gain)
    terms = dict(zip(TERMS, (
        input_charge_variance(sum(acquisition.values()), sampled), hold, clamp,
        input_charge_variance(sum(column.values()), column_gain),
        shot_charge_variance(leakage, interval))))
    return terms, devices


def enc(folder, code, sizes, temperature, leakage, sensor=SENSOR_PF):
    interval = 8 * (code + 1) * CYCLE
    deck = dict(code=code, sizes=sizes, sensor=sensor)
    gains, acquisition, *acquisition_sweep = sweep(
        folder, f"acquisition{code}", acquisition_devices, interval,
        clamp=0, hold=1, node="xcds.y", measure=True, **deck)
    _, column, *column_sweep = sweep(
        folder, f"column{code}", column_devices, clamp=0, hold=0, node="col", measure=False, **deck)
    terms, devices = input_terms(acquisition, column, gains, temperature, leakage, interval)

    total = sum(terms.values())
    swept = {TERMS[0]: acquisition_sweep, TERMS[3]: column_sweep}
    for name, variance in terms.items():
        line = f"  code {code} {name}: {electrons(variance):.1f} e-"
        if name in swept:
            stop, share = swept[name]
            line += f" (swept to {stop:.0e} Hz, last decade {100 * share:.2f}%)"
        print(line)
    for device, variance in largest(devices):
        print(f"  code {code} device {device}: {electrons(variance):.1f} e- ({100 * variance / total:.1f}% of variance)")
    return electrons(total)


def sensor_pf(text):
    """Sensor capacitance of the run, in pF, from CHIQ_SENSOR_PF."""
    sensor = float(text)
    if not np.isfinite(sensor) or sensor <= 0:
        raise NoiseError(f"CHIQ_SENSOR_PF must be a positive capacitance in pF, not {text}")
    return sensor


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        leakage = float(os.environ["SIGNOFF_ILEAK"])
        sensor = sensor_pf(os.environ.get("CHIQ_SENSOR_PF", SENSOR_PF))
        sizes = cds_capacitor_sizes(Path(os.environ["SIGNOFF_NETLIST"]).read_text())

        # The sign-off rows hold the 2 pF sensor, so only another sensor is announced, and the bench's
        # output at 2 pF stays as it was.
        if sensor != SENSOR_PF:
            print(f"sensor {sensor:g} pF in place of {SENSOR_PF:g} pF")
        figures = {name: enc(folder, code, sizes, temperature, leakage, sensor) for name, code in CODES.items()}
    except (KeyError, OSError, ValueError, NoiseError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("estimate from .noise weighted by the filter and the CDS, with kT/C and leakage terms")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
