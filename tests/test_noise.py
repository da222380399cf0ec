from pathlib import Path

import numpy as np
import pytest

import chiq.noise as noise
from chiq.noise import (NoiseError, acquisition_devices, capacitors_at, cds_capacitor_sizes, column_devices,
                        device_densities, input_terms, instance, main, probe_lines, read_raw, sweep)
from chiq.weighting import BOLTZMANN, ELECTRON, converged_variances

CASES = Path(__file__).parent / "cases"
SCALE = np.array([1.0, 0.5, 0.25])


def binary_copy(source, target):
    head, _, body = source.read_bytes().partition(b"Values:\n")
    numbers = np.array(body.split(), dtype=float).reshape(3, -1)[:, 1:]
    target.write_bytes(head + b"Binary:\n" + numbers.astype("<f8").tobytes())


SIZES = {"xc_clamp": (12.0, 12.0), "xc_clamp_extra": (27.0, 27.0), "xc_hold": (4.0, 4.5),
         "xc_hold_extra": (12.0, 12.5)}


def test_capacitor_sizes_come_from_chiq_cds_only():
    assert cds_capacitor_sizes((CASES / "cds_netlist.spice").read_text()) == SIZES


def test_missing_cell_or_capacitor_fails():
    with pytest.raises(NoiseError, match="not in the netlist"):
        cds_capacitor_sizes(".subckt other a b\n.ends other\n")
    text = (CASES / "cds_netlist.spice").read_text()
    for name in ("xc_hold ", "xc_clamp_extra "):
        with pytest.raises(NoiseError, match="not found"):
            cds_capacitor_sizes(text.replace(name, "xc_other "))


@pytest.mark.parametrize("line, message", [
    ("xc_hold_extra y hold_plate sky130_fd_pr__cap_mim_m3_1 w=12 $ no length", "no readable"),
    ("xc_hold_extra y hold_plate sky130_fd_pr__cap_mim_m3_1 w=1.2.5 l=12", "no readable"),
    ("xc_hold_extra y hold_plate sky130_fd_pr__cap_mim_m3_1 w=0 l=12", "not positive"),
])
def test_garbled_capacitor_size_fails(line, message):
    text = (CASES / "cds_netlist.spice").read_text().splitlines()
    text = [line if entry.startswith("xc_hold_extra") else entry for entry in text]
    with pytest.raises(NoiseError, match=message):
        cds_capacitor_sizes("\n".join(text))


@pytest.mark.parametrize("code, clamp, hold", [
    (0, [(12.0, 12.0)], [(4.0, 4.5)]),
    (1, [(12.0, 12.0), (27.0, 27.0)], [(4.0, 4.5), (12.0, 12.5)]),
    (7, [(12.0, 12.0), (27.0, 27.0)], [(4.0, 4.5), (12.0, 12.5)]),
])
def test_code_switches_the_extra_parts(code, clamp, hold):
    assert capacitors_at(SIZES, code) == {"clamp": clamp, "hold": hold}
    expected = [f"xprobe_{role}{index} probe_{role} 0 sky130_fd_pr__cap_mim_m3_1 w={width:g} l={length:g}"
                for role, parts in (("clamp", clamp), ("hold", hold)) for index, (width, length) in enumerate(parts)]
    assert probe_lines(SIZES, code).splitlines() == expected


@pytest.mark.parametrize("code", [-1, 8])
def test_code_outside_the_table_fails(code):
    with pytest.raises(NoiseError, match="not one of"):
        capacitors_at(SIZES, code)


def test_deck_probes_the_parts_of_its_code(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setattr(noise.subprocess, "run", lambda *args, **kwargs: type("Done", (), {"returncode": 1})())
    for code, probes in ((7, 4), (1, 4), (0, 2)):
        with pytest.raises(NoiseError, match="ngspice failed"):
            noise.simulate(tmp_path, "acquisition", 1e9, code, 0, 1, "xcds.y", SIZES, True)
        lines = (tmp_path / "acquisition.sp").read_text().splitlines()
        assert sum(line.startswith("xprobe_") for line in lines) == probes
        assert "vlong long_slot 0 {vdd*min(code, 1)}" in lines
        assert f".param code = {code}" in lines


@pytest.mark.parametrize("vector, name", [
    ("onoise.m.xcds.xn_hold.msky130_fd_pr__nfet_01v8", "xcds.xn_hold"),
    ("onoise_r.xbias.xr_vclamp.x0.rbody", "xbias.xr_vclamp"),
    ("onoise_rsense", "rsense"),
])
def test_instance_of_a_noise_vector(vector, name):
    assert instance(vector) == name


def test_generators_are_not_counted_beside_their_device():
    frequency, densities = device_densities(*read_raw(CASES / "noise_devices.raw"))
    assert frequency == pytest.approx([1.0, 10.0, 100.0])
    assert set(densities) == {"xcds.xn_hold", "xbias.xr_vclamp", "rsense"}
    assert densities["xcds.xn_hold"] == pytest.approx(25e-18 * SCALE**2)
    assert densities["xbias.xr_vclamp"] == pytest.approx(100e-18 * SCALE**2)
    assert densities["rsense"] == pytest.approx(np.zeros(3))


def test_binary_raw_reads_as_its_ascii_twin(tmp_path):
    binary = tmp_path / "noise_devices.raw"
    binary_copy(CASES / "noise_devices.raw", binary)
    names, values = read_raw(binary)
    ascii_names, ascii_values = read_raw(CASES / "noise_devices.raw")
    assert names == ascii_names
    assert np.array_equal(values, ascii_values)

    binary.write_bytes(binary.read_bytes()[:-8])
    with pytest.raises(NoiseError, match="cut short"):
        read_raw(binary)


@pytest.mark.parametrize("case, message", [
    ("noise_cut_short.raw", "numbers"),
    ("noise_not_a_number.raw", "not a number"),
    ("no_such_sweep.raw", "cannot be read"),
])
def test_broken_raw_file_fails(case, message):
    with pytest.raises(NoiseError, match=message):
        read_raw(CASES / case)


def test_contributions_that_miss_the_total_fail():
    with pytest.raises(NoiseError, match="do not add up"):
        device_densities(*read_raw(CASES / "noise_unbalanced.raw"))


def test_garbled_header_or_a_sweep_without_devices_fails(tmp_path):
    text = (CASES / "noise_devices.raw").read_text()
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(text.replace("No. Points: 3", "No. Points: three"))
    with pytest.raises(NoiseError, match="header"):
        read_raw(garbled)
    garbled.write_text(text.replace("Flags: real", "Flags: complex"))
    with pytest.raises(NoiseError, match="real"):
        read_raw(garbled)

    names, values = read_raw(CASES / "noise_devices.raw")
    keep = [0, 1, names.index("onoise_spectrum")]
    with pytest.raises(NoiseError, match="no device contributions"):
        device_densities([names[index] for index in keep], values[:, keep])


def test_each_term_takes_its_own_devices():
    hold = {"xcds.xn_hold", "xcds.xp_hold", "xcds.xn_hold_extra", "xcds.xn_hold_rest"}
    densities = {name: np.ones(3) for name in hold | {
        "xcds.xn_clamp", "xcds.xn_clamp_extra", "xcds.xp_follow", "xcds.xp_source", "xbias.xr_vclamp",
        "xpreamp.xm_input", "rsense"}}
    assert set(acquisition_devices(densities)) == set(densities) - hold
    assert set(column_devices(densities)) == {"xcds.xn_clamp_extra", "xcds.xp_follow", "xcds.xp_source",
                                              "xcds.xn_hold_extra", "xcds.xn_hold_rest"}

    del densities["xcds.xp_hold"]
    with pytest.raises(NoiseError, match="xcds.xp_hold"):
        acquisition_devices(densities)


def test_hold_switch_is_counted_once_as_ktc():
    frequency = np.logspace(0, 11, 551)
    tau, interval, white = 640e-9, 6.4e-6, 1e-16
    pole = white / (1 + (2 * np.pi * frequency * tau) ** 2)
    hold_floor = np.full(frequency.size, 1e-20) / (1 + (frequency / 5e7) ** 2)
    densities = {"xpreamp.xm_input": pole, "xcds.xn_hold": hold_floor, "xcds.xp_hold": hold_floor,
                 "xcds.xn_hold_extra": hold_floor, "xcds.xn_hold_rest": hold_floor}
    acquisition, _ = converged_variances(frequency, acquisition_devices(densities), interval)

    gains = {"filtered_gain": 2.4e13, "sampled_gain": 2e13, "column_gain": 1e13,
             "clamp_capacitance": 1.5e-12, "hold_capacitance": 0.3e-12}
    terms, devices = input_terms(acquisition, {}, gains, 27, 0.0, interval)
    kt = BOLTZMANN * 300.15
    closed_form = 2 * white / (4 * tau) * (1 - np.exp(-interval / tau))
    assert terms["acquisition at y, CDS-weighted"] == pytest.approx(closed_form / 2e13**2, rel=2e-3)
    assert terms["hold kT/C2 at s2 opening"] == pytest.approx(kt / 0.3e-12 / 2e13**2)
    assert devices["xcds.xn_hold with xcds.xp_hold"] == terms["hold kT/C2 at s2 opening"]
    assert "xcds.xn_hold" not in devices


def test_terms_are_referred_by_their_own_gain():
    gains = {"filtered_gain": 2.4e13, "sampled_gain": 2e13, "column_gain": 1e13,
             "clamp_capacitance": 1.5e-12, "hold_capacitance": 0.3e-12}
    acquisition = {"xpreamp.xm_input": 4e-8, "xcds.xp_follow": 1e-10}
    column = {"xcds.xp_follow": 4e-10}
    terms, devices = input_terms(acquisition, column, gains, 27, 10e-12, 6.4e-6)
    kt = BOLTZMANN * 300.15

    assert terms["acquisition at y, CDS-weighted"] == pytest.approx(4.01e-8 / 2e13**2)
    assert terms["clamp kT/C at s1 opening"] == pytest.approx(kt / 1.8e-12 / 2e13**2)
    assert terms["follower and column, y held"] == pytest.approx(4e-10 / 1e13**2)
    assert terms["leakage shot"] == pytest.approx(ELECTRON * 10e-12 * 6.4e-6)
    assert devices["xcds.xp_follow"] == pytest.approx(1e-10 / 2e13**2 + 4e-10 / 1e13**2)
    assert devices["xcds.xn_clamp"] == terms["clamp kT/C at s1 opening"]


def fake_simulation(density):
    calls = []

    def simulate(folder, name, stop, **deck):
        calls.append(stop)
        frequency = np.logspace(0, np.log10(stop), int(round(np.log10(stop))) * 50 + 1)
        quiet = np.full(frequency.size, 1e-30)
        hold = ("xcds.xn_hold", "xcds.xp_hold", "xcds.xn_hold_extra", "xcds.xn_hold_rest")
        return None, frequency, {"xpreamp.xm_input": density(frequency), **{name: quiet for name in hold}}

    return simulate, calls


def test_sweep_extends_a_decade_at_a_time_until_it_converges(monkeypatch):
    simulate, calls = fake_simulation(lambda frequency: 1e-18 / (1 + (frequency / 1e8) ** 2))
    monkeypatch.setattr(noise, "simulate", simulate)
    _, variances, stop, share = sweep(Path("."), "column7", lambda densities: densities)
    assert calls == [1e9, 1e10, 1e11]
    assert stop == 1e11 and share < 0.01
    assert variances["xpreamp.xm_input"] == pytest.approx(1e-18 * 1e8 * np.arctan(1e3), rel=2e-3)


def test_sweep_of_a_flat_floor_fails_after_a_bounded_count(monkeypatch):
    simulate, calls = fake_simulation(lambda frequency: np.full(frequency.size, 1e-18))
    monkeypatch.setattr(noise, "simulate", simulate)
    with pytest.raises(NoiseError, match="does not converge"):
        sweep(Path("."), "acquisition7", lambda densities: densities, 6.4e-6)
    assert calls == [1e9, 1e10, 1e11, 1e12, 1e13]


def test_command_fails_when_a_sweep_does_not_converge(monkeypatch, tmp_path, capsys):
    simulate, calls = fake_simulation(lambda frequency: np.full(frequency.size, 1e-18))
    monkeypatch.setattr(noise, "simulate", simulate)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_TEMP": "27", "SIGNOFF_ILEAK": "1e-11",
                   "SIGNOFF_NETLIST": str(CASES / "cds_netlist.spice"), "SIGNOFF_HEADER": "header.spice"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    assert main() == 1
    printed = capsys.readouterr()
    assert "does not converge" in printed.err
    assert "enc_e" not in printed.out
    assert calls == [1e9, 1e10, 1e11, 1e12, 1e13]


def test_command_without_sign_off_environment_fails(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_ILEAK", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        monkeypatch.delenv(name, raising=False)
    assert main() == 1
