import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import chiq.model_bench as bench
from chiq.model import TYPICAL, Channel, Parameters
from chiq.model_bench import (CODE, TRANSFER_CHARGES_FC, BenchError, agreement, amplifier_capacitance, figures,
                              filter_taus, fit_transfer, inline, read_density, residue_transfer, series_fit)
from chiq.slots import SlotError

CASES = Path(__file__).parent / "cases"


def test_series_fit_recovers_white_and_flicker():
    frequency = np.logspace(3, 6, 61)
    white, flicker = 2e-40, 8e-36
    current = np.sqrt(white + flicker / frequency) * 2 * np.pi * frequency
    fitted_white, fitted_flicker = series_fit(frequency, current)
    assert fitted_white == pytest.approx(white, rel=1e-6)
    assert fitted_flicker == pytest.approx(flicker, rel=1e-6)


def test_series_fit_refuses_a_falling_white_floor():
    frequency = np.logspace(3, 6, 61)
    current = 1e-20 * np.ones_like(frequency)
    with pytest.raises(BenchError):
        series_fit(frequency, current)


def test_amplifier_capacitance_from_two_sensors():
    amplifier, density = 0.55, 1e-18
    first = ((2 + amplifier) * density) ** 2
    second = ((4 + amplifier) * density) ** 2
    assert amplifier_capacitance(first, second, 2, 4) == pytest.approx(amplifier, rel=1e-9)
    with pytest.raises(BenchError):
        amplifier_capacitance(second, first, 2, 4)


def test_figures_reads_each_name_once():
    text = "noise\ncf_effective_ff = 49.0\ngain_rest_db = 84.9\n"
    assert figures(text, ("cf_effective_ff", "gain_rest_db")) == {"cf_effective_ff": 49.0, "gain_rest_db": 84.9}
    with pytest.raises(BenchError, match="not printed"):
        figures(text, ("hold_pf",))
    with pytest.raises(BenchError, match="twice"):
        figures(text + "gain_rest_db = 80\n", ("gain_rest_db",))
    with pytest.raises(BenchError, match="not a number"):
        figures("hold_pf = nan\n", ("hold_pf",))
    with pytest.raises(BenchError, match="cannot read"):
        figures("hold_pf = 0.2p\n", ("hold_pf",))


def test_filter_taus_need_every_code():
    text = "".join(f"tau code={code} tau_ns={10 * (code + 1)}\n" for code in range(8))
    assert filter_taus(text) == tuple(10.0 * (code + 1) for code in range(8))
    with pytest.raises(BenchError):
        filter_taus("".join(f"tau code={code} tau_ns=10\n" for code in range(7)))


TRANSFER_CHARGES = (-2, 2, 10, 20, 26, 31)

# the hold node in the 2 and 20 fC slots of the recorded transfer run
HELD_2, HELD_20 = 0.0341284, 0.349367


def transfer_log(parameters, charges=TRANSFER_CHARGES, msb=0):
    """Slot and hold lines of a transfer run made by the model, the hold node at twice the column's rise."""
    channel = Channel(parameters, CODE)
    lines = ["slot index=0 code=3 role=lead charge_fc=0 col_v=0.49 msb=0 valid=0",
             "slot index=1 code=3 role=lead charge_fc=0 col_v=0.47 msb=0 valid=1"]
    for index, charge in enumerate(charges, 2):
        lines.append(f"slot index={index} code=3 role=transfer charge_fc={charge:g} col_v={channel.column_v(charge):.9f} "
                     f"msb={msb} valid=1")
    lines += ["held index=0 y_v=0.06", "held index=1 y_v=0.05"]
    for index, charge in enumerate(charges, 2):
        lines.append(f"held index={index} y_v={0.05 + 2 * (channel.column_v(charge) - channel.column_v(0)):.9f}")
    return "\n".join(lines) + "\n"


def bent(quadratic, cubic, quartic=0.0, gain_db=300.0):
    return Parameters(**dict(TYPICAL, open_loop_gain_db=gain_db, open_loop_gain_29fc_db=gain_db, column_gain=0.8,
                             column_offset_v=0.46, column_quadratic_per_v=quadratic, column_cubic_per_v2=cubic,
                             column_quartic_per_v3=quartic))


def test_transfer_of_a_recorded_run_and_its_follower_gain():
    transfer, follower = residue_transfer((CASES / "model_transfer.log").read_text())
    assert TRANSFER_CHARGES_FC == TRANSFER_CHARGES
    assert [slot["charge_fc"] for slot in transfer] == list(TRANSFER_CHARGES)
    low, high = transfer[1], transfer[3]
    assert follower == pytest.approx((high["col_v"] - low["col_v"]) / (HELD_20 - HELD_2), rel=1e-9)


def test_transfer_follower_gain_of_a_known_hold_swing():
    _, follower = residue_transfer(transfer_log(bent(0.0, 0.0)))
    assert follower == pytest.approx(0.5, rel=1e-6)


@pytest.mark.parametrize("old, new", [
    ("slot index=4 code=3 role=transfer charge_fc=10 ", "slot index=4 code=3 role=transfer charge_fc=11 "),
    ("held index=4 ", "held index=40 "),
    ("role=lead", "role=transfer"),
    ("slot index=1 code=3 role=lead", "slot index=1 code=3 role=check"),
    ("charge_fc=31 col_v=", "charge_fc=31 col_v=x"),
    ("held index=2 y_v=", "held index=2 y_v=nan"),
    ("held index=2 y_v=", "held index=2 y_v=x"),
])
def test_a_missing_or_garbled_residue_point_fails(old, new):
    text = (CASES / "model_transfer.log").read_text()
    assert old in text
    with pytest.raises((BenchError, SlotError)):
        residue_transfer(text.replace(old, new, 1))


def test_a_dropped_residue_point_fails():
    lines = (CASES / "model_transfer.log").read_text().splitlines()
    for dropped in [line for line in lines if "role=transfer" in line]:
        with pytest.raises(BenchError):
            residue_transfer("\n".join(line for line in lines if line != dropped))


def test_a_slot_that_pumps_fails_the_transfer():
    with pytest.raises(BenchError, match="disarmed"):
        residue_transfer(transfer_log(bent(0.0, 0.0), msb=1))


@pytest.mark.parametrize("quadratic, cubic, quartic", [
    (0.06, 0.0, 0.0), (-0.06, 0.0, 0.0), (0.03, -0.05, 0.0), (-0.03, 0.05, 0.0), (0.02, -0.04, 0.08),
    (-0.02, 0.04, -0.08)])
def test_fit_recovers_a_known_bend(quadratic, cubic, quartic):
    parameters = bent(quadratic, cubic, quartic, gain_db=80.0)
    transfer, _ = residue_transfer(transfer_log(parameters))
    straight = Channel(replace(parameters, column_gain=1.0, column_offset_v=0.0, column_quadratic_per_v=0.0,
                               column_cubic_per_v2=0.0, column_quartic_per_v3=0.0), CODE)
    column, worst = fit_transfer(straight, [slot["charge_fc"] for slot in transfer],
                                 [slot["col_v"] for slot in transfer])
    assert column["column_offset_v"] == pytest.approx(0.46, abs=1e-7)
    assert column["column_gain"] == pytest.approx(0.8, rel=1e-6)
    assert column["column_quadratic_per_v"] == pytest.approx(quadratic, abs=1e-4)
    assert column["column_cubic_per_v2"] == pytest.approx(cubic, abs=1e-3)
    assert column["column_quartic_per_v3"] == pytest.approx(quartic, abs=2e-3)
    assert worst < 1e-5


def test_fit_of_a_straight_transfer_has_no_bend():
    channel = Channel(bent(0.0, 0.0), CODE)
    charges = np.array(TRANSFER_CHARGES, dtype=float)
    column, worst = fit_transfer(channel, charges, 0.3 + 0.02 * charges)
    assert column["column_quadratic_per_v"] == pytest.approx(0.0, abs=1e-9)
    assert column["column_cubic_per_v2"] == pytest.approx(0.0, abs=1e-9)
    assert column["column_quartic_per_v3"] == pytest.approx(0.0, abs=1e-8)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_fit_reports_a_point_off_a_quadratic():
    channel = Channel(bent(0.0, 0.0), CODE)
    charges = np.array([-2, 2, 6, 10, 14, 18, 22, 26, 31], dtype=float)
    columns = 0.3 + 0.02 * charges
    columns[4] += 0.001
    _, worst = fit_transfer(channel, charges, columns)
    assert 0.5 * 0.001 / 0.02 < worst <= 0.001 / 0.02


@pytest.mark.parametrize("charges, columns", [
    ((-2, 2, 10, 20, 31), (0.4, 0.5, 0.6, 0.7, 0.9)),
    ((-2, 2, 10, 20, 26, 31), (0.4, 0.5, float("nan"), 0.7, 0.8, 0.9)),
    ((-2, 2, 10, 20, 26, 31), (0.4, 0.5, 0.6, 0.7, 0.8)),
    ((-2, 2, 10, 20, 26, 31), (0.9, 0.8, 0.7, 0.6, 0.5, 0.4)),
])
def test_fit_of_garbled_points_fails(charges, columns):
    with pytest.raises(BenchError):
        fit_transfer(Channel(bent(0.0, 0.0), CODE), charges, columns)


def slots_from_model(parameters, charges, shift_v=0.0):
    channel = Channel(parameters, 3)
    slots = [dict(index=0, role="lead", charge_fc=0.0, col_v=0.47, msb=0)]
    for index, charge in enumerate(charges, 1):
        column, msb = channel.slot(charge)
        slots.append(dict(index=index, role="check", charge_fc=charge, col_v=column + shift_v, msb=msb))
    return slots


def test_agreement_is_zero_for_the_model_itself():
    parameters = Parameters.typical()
    worst, rows = agreement(parameters, slots_from_model(parameters, (3, 21, 30, 41)))
    assert worst == pytest.approx(0, abs=1e-9)
    assert len(rows) == 4


def test_agreement_of_a_known_column_shift():
    parameters = Parameters.typical()
    gain, _ = Channel(parameters, 3).residue_line
    worst, _ = agreement(parameters, slots_from_model(parameters, (3, 21, 30, 41), shift_v=0.005))
    assert worst == pytest.approx(0.005 / gain, rel=1e-6)


def test_agreement_picks_the_worst_in_either_order():
    parameters = Parameters.typical()
    slots = slots_from_model(parameters, (5, 35))
    slots[1]["col_v"] += 0.002
    slots[2]["col_v"] -= 0.004
    forward, _ = agreement(parameters, slots)
    backward, _ = agreement(parameters, [slots[0], slots[2], slots[1]])
    gain, _ = Channel(parameters, 3).residue_line
    assert forward == pytest.approx(0.004 / gain, rel=1e-6)
    assert backward == forward


def test_agreement_needs_a_slot():
    with pytest.raises(BenchError):
        agreement(Parameters.typical(), [dict(index=0, role="lead", charge_fc=0, col_v=0.47, msb=0)])


def test_read_density_garbled_and_missing(tmp_path):
    garbled = tmp_path / "garbled"
    garbled.write_text("frequency density\n1e3 abc\n")
    with pytest.raises(BenchError):
        read_density(garbled)
    with pytest.raises(BenchError):
        read_density(tmp_path / "missing")
    short = tmp_path / "short"
    short.write_text("1e3 1e-16\n2e3 1e-16\n")
    with pytest.raises(BenchError):
        read_density(short)


def test_inline_writes_out_project_includes_and_drops_leaves():
    lines = inline(CASES / "model_bench_deck.sp")
    text = "\n".join(lines)
    assert "chiq_channel" in text
    assert "$ROOT" not in text
    assert not any(line.strip().startswith(".include") and "chiq_bias" in line for line in lines)


def test_typical_parameters_are_complete():
    assert Parameters.from_mapping(TYPICAL).threshold_fc > 0
    assert math.isfinite(Channel(Parameters.typical(), 3).enc_e())


def test_a_dead_controller_fails_the_run():
    from chiq.model_bench import FAILED_RUN
    assert FAILED_RUN.search("/tmp/x/controller.vvp: Unable to open input file.")
    assert FAILED_RUN.search("Instance: acontroller   Message: Warning: mismatched XSPICE/co-simulator input counts: 7/0.")
    assert FAILED_RUN.search("Error: measure  column  find(AT) : out of interval")
    assert not FAILED_RUN.search("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 601")


def test_the_controller_is_read_beside_the_deck():
    lines = inline(Path(__file__).parents[1] / "benches" / "controller.inc")
    assert any('sim_args=["./controller.vvp"]' in line for line in lines)


def test_the_threshold_bisection_starts_on_the_narrow_bracket(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
        monkeypatch.setenv(name, "x")
    lines = bench.threshold_deck().splitlines()
    assert "let low = 24.9" in lines and "let high = 28.1" in lines
    assert "let low = 24.4" not in lines and "let high = 27.6" not in lines
    assert "let resolution = 0.1" in lines

    original = bench.inline
    monkeypatch.setattr(bench, "inline", lambda path: [line for line in original(path) if line != "let low = 24.4"])
    with pytest.raises(BenchError, match="let low = 24.4"):
        bench.threshold_deck()
