import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from chiq.weighting import ELECTRON, cds_variance, enc_electrons, sampled_ktc, shot_charge_variance

CYCLE = 100e-9
CODES = {"enc_e": 7, "enc_8us_e": 1}

ACQUISITION = """\
* {title}
.include {header}
.include {netlist}
.param code = {code}
.param clamp = {clamp}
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
vclamp_on s1 0 {{vdd*clamp}}
eclamp_off s1_b 0 vdd s1 1

xbias vdd 0 iref vsink vbn vbp vthreshold vcn vcp vpre vclamp chiq_bias
xpreamp vdd 0 in out plate vsink vcn vcp low high chiq_preamp
xreset vdd 0 in out plate vpre low high low high high low chiq_reset
xpump vdd 0 in 0 0 low high chiq_pump
xcomparator vdd 0 out vbn vthreshold low high low high trip chiq_comparator
xlpf vdd 0 out filtered vpre high low tau0 tau0_b tau1 tau1_b tau2 tau2_b chiq_lpf
xcds vdd 0 filtered col vclamp vbp s1 s1_b high low low high chiq_cds
csensor in 0 2p
ccolumn col 0 2p
iinput 0 in dc 0 ac 1

* The input has no dc path while Cf holds its charge. This bench-only servo holds out at vpre at dc
* through an inductor that is open at every frequency of interest.
esense error 0 out vpre 1
rsense error sensed 1e9
csense sensed 0 1
bservo drive 0 v = max(0, min(v(vdd), 0.8 + 1e3*v(sensed)))
lservo drive in 1e12

* The held gates of the preamp sink and the column source float in acquisition, so inductors give them
* their sampled dc level without adding noise or bandwidth.
lhold_sink xpreamp.sink_held vsink 1e12
lhold_source xcds.source_held vbp 1e12

xprobe_clamp probe_clamp 0 sky130_fd_pr__cap_mim_m3_1 w={clamp_w} l={clamp_l}
xprobe_hold probe_hold 0 sky130_fd_pr__cap_mim_m3_1 w={hold_w} l={hold_l}
vprobe_clamp probe_clamp 0 dc 0 ac 1
vprobe_hold probe_hold 0 dc 0 ac 1

.control
set num_threads=1
op
ac lin 1 {low_frequency} {low_frequency}
let charge_gain = abs(v(filtered)) * 2 * pi * {low_frequency}
let column_gain = abs(v(col) / v(filtered))
let clamp_f = abs(i(vprobe_clamp)) / (2 * pi * {low_frequency})
let hold_f = abs(i(vprobe_hold)) / (2 * pi * {low_frequency})
echo "measured charge_gain=$&charge_gain column_gain=$&column_gain clamp_f=$&clamp_f hold_f=$&hold_f"
noise v({node}) iinput dec 20 1 1g
setplot noise1
wrdata {spectrum} onoise_spectrum
.endc
.end
"""

CAPACITOR = re.compile(r"^\s*(xc_clamp|xc_hold)\s.*?\bw\s*=\s*([\d.eE+-]+)\s+l\s*=\s*([\d.eE+-]+)", re.M)
MEASURED = re.compile(r"measured charge_gain=(\S+) column_gain=(\S+) clamp_f=(\S+) hold_f=(\S+)")


class NoiseError(RuntimeError):
    pass


def cds_capacitor_sizes(netlist_text):
    body = re.search(r"^\.subckt\s+chiq_cds\b.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not body:
        raise NoiseError("chiq_cds is not in the netlist")
    sizes = {name: (float(w), float(l)) for name, w, l in CAPACITOR.findall(body.group(0))}
    if set(sizes) != {"xc_clamp", "xc_hold"}:
        raise NoiseError(f"clamp and hold capacitors not found in chiq_cds, found {sorted(sizes)}")
    return sizes


def read_spectrum(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 or data.shape[0] < 10:
        raise NoiseError(f"{path} holds no spectrum")
    return data[:, 0], data[:, 1] ** 2


def simulate(folder, name, code, clamp, node, sizes):
    deck = folder / f"{name}.sp"
    spectrum = folder / f"{name}.spectrum"
    deck.write_text(ACQUISITION.format(
        title=f"noise {name}", header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
        code=code, clamp=clamp, node=node, spectrum=spectrum, low_frequency=1e3,
        clamp_w=sizes["xc_clamp"][0], clamp_l=sizes["xc_clamp"][1],
        hold_w=sizes["xc_hold"][0], hold_l=sizes["xc_hold"][1]))
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck)], stdout=handle, stderr=subprocess.STDOUT,
                                cwd=folder, timeout=600)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*error", text, re.M | re.I) or not spectrum.exists():
        raise NoiseError(f"ngspice failed on {deck}, see {log}")
    match = MEASURED.search(text)
    if not match:
        raise NoiseError(f"no measured line in {log}")
    values = [float(value) for value in match.groups()]
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise NoiseError(f"bad measured values {values} in {log}")
    frequency, density = read_spectrum(spectrum)
    return dict(zip(("charge_gain", "column_gain", "clamp_f", "hold_f"), values)), frequency, density


def enc(folder, code, sizes, temperature, leakage):
    interval = 8 * (code + 1) * CYCLE
    gains, frequency, density = simulate(folder, f"acquisition{code}", code, 0, "filtered", sizes)
    _, column_frequency, column_density = simulate(folder, f"clamp{code}", code, 1, "col", sizes)

    filtered = cds_variance(frequency, density, interval)
    follower_and_clamp = float(np.trapezoid(column_density, column_frequency)) / gains["column_gain"] ** 2
    share = gains["clamp_f"] / (gains["clamp_f"] + gains["hold_f"])
    hold = sampled_ktc(gains["hold_f"], temperature) / share**2
    leak = shot_charge_variance(leakage, interval)

    terms = {"filter and preamp": filtered, "clamp and follower": follower_and_clamp, "hold": hold}
    for name, variance in terms.items():
        print(f"  code {code} {name}: {enc_electrons(variance, gains['charge_gain']):.1f} e-")
    print(f"  code {code} leakage shot: {np.sqrt(leak) / ELECTRON:.1f} e-")
    return enc_electrons(sum(terms.values()), gains["charge_gain"], leak)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
        leakage = float(os.environ["SIGNOFF_ILEAK"])
        sizes = cds_capacitor_sizes(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
        figures = {name: enc(folder, code, sizes, temperature, leakage) for name, code in CODES.items()}
    except (KeyError, OSError, ValueError, NoiseError, subprocess.TimeoutExpired) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    print("estimate from .noise weighted by the filter and the CDS, with kT/C and leakage terms")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
