import math
from pathlib import Path

import numpy as np
import pytest

from chiq.model import TYPICAL, Channel, Parameters
from chiq.model_bench import (BenchError, agreement, amplifier_capacitance, figures, filter_taus, inline,
                              read_density, residue_line, series_fit)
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


GAIN_LOG = """\
slot index=0 role=lead charge_fc=0 col_v=0.4704 msb=0 valid=0
slot index=1 role=gain_low charge_fc=2 col_v=0.4945 msb=0 valid=1
slot index=2 role=gain_high charge_fc=20 col_v=0.8147 msb=0 valid=1
held index=0 y_v=0.06
held index=1 y_v=0.08
held index=2 y_v=0.44
"""


def test_residue_line_known_gain_and_follower():
    low, high, gain, follower = residue_line(GAIN_LOG)
    assert gain == pytest.approx((0.8147 - 0.4945) / 18)
    assert follower == pytest.approx((0.8147 - 0.4945) / (0.44 - 0.08))
    assert low["charge_fc"] == 2 and high["charge_fc"] == 20


def test_residue_line_fails_on_a_missing_slot_or_a_pump():
    with pytest.raises(BenchError):
        residue_line(GAIN_LOG.replace("held index=2 y_v=0.44\n", ""))
    with pytest.raises(BenchError):
        residue_line(GAIN_LOG.replace("col_v=0.8147 msb=0", "col_v=0.8147 msb=1"))


def test_residue_line_fails_on_a_valid_lead_slot():
    with pytest.raises(SlotError, match="lead slot"):
        residue_line(GAIN_LOG.replace("msb=0 valid=0", "msb=0 valid=1"))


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
