from pathlib import Path

import pytest

from chiq.reconstruct import first_valid, lag, main, reconstruct, residue_line, residue_linearity
from chiq.slots import SlotError, check_valid, parse_slots

CASES = Path(__file__).parent / "cases"
GAIN = 0.017
OFFSET = 0.5
PUMP = 21.0


def slot(index, role, charge, msb, error_fc=0.0, valid=1, code=7, gain=GAIN, offset=OFFSET, pump=PUMP):
    residue = charge - msb * pump + error_fc
    return {"index": index, "code": code, "role": role, "charge_fc": charge, "col_v": offset + gain * residue,
            "msb": msb, "valid": valid}


def run(extra):
    return reconstruct([slot(0, "gain_low", 0, 0), slot(1, "gain_high", 20, 0), slot(2, "pump", 42, 1)] + extra)


def test_known_step():
    slots = parse_slots((CASES / "slots_ideal.log").read_text())
    result = reconstruct(slots)
    assert result["lines"] == {7: pytest.approx({"gain_mv_fc": 17.0, "pump_fc": 21.0})}
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_error_is_worst_slot_in_either_order():
    first = run([slot(3, "check", 10, 0, error_fc=0.21), slot(4, "check", 30, 1, error_fc=-0.42)])
    second = run([slot(3, "check", 10, 0, error_fc=-0.42), slot(4, "check", 30, 1, error_fc=0.21)])
    assert first["error_pct"] == pytest.approx(1.0)
    assert second["error_pct"] == pytest.approx(1.0)


def test_half_pump_height_is_seen():
    slots = [slot(0, "gain_low", 0, 0), slot(1, "gain_high", 20, 0), slot(2, "pump", 42, 1)]
    slots[2]["col_v"] = OFFSET + GAIN * (42 - PUMP / 2)
    result = reconstruct(slots + [slot(3, "check", 30, 1)])
    assert result["lines"][7]["pump_fc"] == pytest.approx(PUMP / 2)
    assert result["error_pct"] == pytest.approx(100 * (PUMP / 2) / 42)


def test_double_gain_halves_residue():
    slots = [slot(0, "gain_low", 0, 0), slot(1, "gain_high", 20, 0)]
    slots[1]["col_v"] = OFFSET + 2 * GAIN * 20
    gain, offset = residue_line(slots)
    assert gain == pytest.approx(2 * GAIN)
    assert offset == pytest.approx(OFFSET)


def test_swapped_samples_fail():
    slots = [slot(0, "gain_low", 0, 0), slot(1, "gain_high", 20, 0), slot(2, "pump", 42, 1)]
    for item in slots:
        item["col_v"] = 2 * OFFSET - item["col_v"]
    with pytest.raises(SlotError, match="not positive"):
        reconstruct(slots)


def test_pump_slot_that_did_not_pump_fails():
    slots = [slot(0, "gain_low", 0, 0), slot(1, "gain_high", 20, 0), slot(2, "pump", 42, 0)]
    with pytest.raises(SlotError, match="did not pump"):
        reconstruct(slots)


def test_garbled_and_missing_input_fail(tmp_path, capsys):
    assert main(["typ", "--log", str(CASES / "slots_garbled.log")]) == 1
    assert main(["typ", "--log", str(tmp_path / "absent.log")]) == 1
    empty = tmp_path / "empty.log"
    empty.write_text("no slots here\n")
    assert main(["typ", "--log", str(empty)]) == 1
    assert "error_pct" not in capsys.readouterr().out


def test_missing_field_fails():
    with pytest.raises(SlotError, match="fields"):
        parse_slots("slot index=0 code=7 role=gain_low charge_fc=0 msb=0 valid=1\n")
    with pytest.raises(SlotError, match="fields"):
        parse_slots("slot index=0 code=7 role=gain_low charge_fc=0 col_v=0.5 msb=0\n")
    with pytest.raises(SlotError, match="fields"):
        parse_slots("slot index=0 role=gain_low charge_fc=0 col_v=0.5 msb=0 valid=1\n")
    with pytest.raises(SlotError, match="valid is 2"):
        parse_slots("slot index=0 code=7 role=gain_low charge_fc=0 col_v=0.5 msb=0 valid=2\n")
    with pytest.raises(SlotError, match="whole number"):
        parse_slots("slot index=0 code=0.5 role=gain_low charge_fc=0 col_v=0.5 msb=0 valid=1\n")


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_command_prints_figures(capsys):
    assert main(["chain", "--log", str(CASES / "slots_ideal.log")]) == 0
    figures = printed(capsys)
    assert float(figures["error_pct"]) == pytest.approx(0.0, abs=1e-9)
    assert float(figures["gain_mv_fc"]) == pytest.approx(17.0)
    assert "first_slot_error_pct" not in figures


def test_typ_prints_the_first_valid_slot(capsys):
    assert main(["typ", "--log", str(CASES / "slots_start.log")]) == 0
    figures = printed(capsys)
    assert float(figures["first_slot_error_pct"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["error_pct"]) == pytest.approx(0.5, abs=1e-3)
    assert float(figures["pump_fc"]) == pytest.approx(21.0)


def start_run(first_error_fc, later_error_fc):
    return reconstruct([slot(0, "lead", 0, 0, error_fc=0.6, valid=0), slot(1, "first", 5, 0, first_error_fc),
                        slot(2, "gain_low", 0, 0), slot(3, "gain_high", 20, 0), slot(4, "pump", 42, 1),
                        slot(5, "check", 35, 1, later_error_fc)])["rows"]


def test_first_valid_slot_in_either_order():
    # the first valid slot's error is taken, not the worst, and the lead's is left out
    for first_error, later_error in ((0.21, -0.42), (-0.42, 0.21)):
        rows = start_run(first_error, later_error)
        assert first_valid(rows)["error_fc"] == pytest.approx(first_error)
        assert first_valid(rows[::-1])["error_fc"] == pytest.approx(first_error)


def test_missing_lead_or_first_slot_fails():
    rows = start_run(0.21, 0.0)
    with pytest.raises(SlotError, match="gap"):
        first_valid([row for row in rows if row["index"] != 1])
    with pytest.raises(SlotError, match="gap"):
        first_valid(rows[1:])
    with pytest.raises(SlotError, match="no valid slot"):
        first_valid(rows[:1])


def test_first_valid_slot_must_be_judged_and_follow_a_not_valid_slot():
    rows = start_run(0.0, 0.0)
    rows[0]["valid"] = 1
    with pytest.raises(SlotError, match="reads valid"):
        first_valid(rows)
    rows = reconstruct([slot(0, "lead", 0, 0, valid=0), slot(1, "gain_low", 0, 0), slot(2, "gain_high", 20, 0),
                        slot(3, "pump", 42, 1)])["rows"]
    with pytest.raises(SlotError, match="gain_low"):
        first_valid(rows)


def test_lead_must_read_not_valid_and_judged_slots_valid(tmp_path):
    check_valid([slot(0, "lead", 0, 0, valid=0), slot(1, "check", 5, 0)])
    with pytest.raises(SlotError, match="lead slot and reads valid"):
        check_valid([slot(0, "lead", 0, 0, valid=1), slot(1, "check", 5, 0)])
    with pytest.raises(SlotError, match="reads not valid"):
        check_valid([slot(0, "lead", 0, 0, valid=0), slot(1, "check", 5, 0, valid=0)])
    log = tmp_path / "run.log"
    log.write_text((CASES / "slots_start.log").read_text().replace("valid=0", "valid=1"))
    assert main(["typ", "--log", str(log)]) == 1


def test_lead_slot_is_printed_but_not_judged():
    lead = slot(9, "lead", 5, 0, error_fc=3.0)
    result = run([lead, slot(3, "check", 10, 0, error_fc=0.21)])
    assert result["error_pct"] == pytest.approx(0.5)
    assert any(row["role"] == "lead" and row["error_fc"] == pytest.approx(3.0) for row in result["rows"])


def test_only_lead_slots_fail_for_want_of_gain_slots():
    slots = [slot(0, "lead", 0, 0)]
    with pytest.raises(SlotError, match="role gain_low"):
        reconstruct(slots)


def line(charges, bends=None):
    bends = bends or {}
    return [slot(index, "line", charge, 0, error_fc=bends.get(charge, 0.0)) for index, charge in enumerate(charges)]


def test_straight_residue_has_no_deviation():
    gain, worst = residue_linearity(line([-2, 1, 5, 10, 15, 20, 25, 29, 31]))
    assert gain == pytest.approx(GAIN)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_bent_top_is_seen_in_either_order():
    charges = [-2, 1, 5, 10, 15, 20, 25, 29, 31]
    _, forward = residue_linearity(line(charges, {31: -0.3}))
    _, backward = residue_linearity(line(charges[::-1], {31: -0.3}))
    assert forward == pytest.approx(backward)
    # a least-squares line takes part of a lone bend, so the deviation lies between half and all of it
    assert 0.15 < forward < 0.3
    _, doubled = residue_linearity(line(charges, {31: -0.6}))
    assert doubled == pytest.approx(2 * forward, rel=0.01)


def test_pumped_or_short_line_fails():
    slots = line([-2, 10, 31])
    slots[1]["msb"] = 1
    with pytest.raises(SlotError, match="pumped"):
        residue_linearity(slots)
    with pytest.raises(SlotError, match="at least three"):
        residue_linearity(line([0, 31]))


def test_falling_line_fails():
    slots = line([-2, 10, 31])
    for item in slots:
        item["col_v"] = 2 * OFFSET - item["col_v"]
    with pytest.raises(SlotError, match="not positive"):
        residue_linearity(slots)


def lag_run(after_empty=0.0, after_full=0.0):
    return [
        slot(0, "lead", 0, 0, error_fc=0.3, valid=0),
        slot(1, "gain_low", 0, 0),
        slot(2, "after_empty", 0, 0, error_fc=after_empty),
        slot(3, "full", 42, 1),
        slot(4, "after_full", 0, 0, error_fc=after_full),
        slot(5, "gain_high", 20, 0),
    ]


def test_known_lag():
    assert lag(lag_run(after_full=0.05)) == pytest.approx(0.05)
    assert lag(lag_run(after_full=0.1)) == pytest.approx(0.1)
    assert lag(lag_run()) == pytest.approx(0.0, abs=1e-12)


def test_lag_is_full_less_empty():
    slots = lag_run(after_full=0.05)
    slots[2]["col_v"], slots[4]["col_v"] = slots[4]["col_v"], slots[2]["col_v"]
    assert lag(slots) == pytest.approx(-0.05)
    assert lag(lag_run(after_empty=0.05)) == pytest.approx(-0.05)
    assert lag(lag_run(after_empty=0.02, after_full=0.07)) == pytest.approx(0.05)


def test_lag_takes_the_run_gain():
    slots = lag_run(after_full=0.05)
    for item in slots:
        item["col_v"] = OFFSET + 2 * (item["col_v"] - OFFSET)
    assert lag(slots) == pytest.approx(0.05)


def test_missing_lag_slot_fails():
    slots = [item for item in lag_run() if item["role"] != "after_full"]
    with pytest.raises(SlotError, match="role after_full"):
        lag(slots)
    slots = [item for item in lag_run() if item["role"] != "after_empty"]
    with pytest.raises(SlotError, match="role after_empty"):
        lag(slots)


def test_unpumped_full_slot_fails():
    slots = lag_run()
    slots[3]["msb"] = 0
    with pytest.raises(SlotError, match="did not pump"):
        lag(slots)


def test_pumped_empty_slot_fails():
    slots = lag_run()
    slots[4]["msb"] = 1
    with pytest.raises(SlotError, match="empty slot pumped"):
        lag(slots)


def test_lag_command_prints_percent(tmp_path, capsys):
    log = tmp_path / "run.log"
    lines = [f"slot index={item['index']} code={item['code']} role={item['role']} charge_fc={item['charge_fc']} "
             f"col_v={item['col_v']:.9f} msb={item['msb']} valid={item['valid']}" for item in lag_run(after_full=0.21)]
    log.write_text("\n".join(lines) + "\n")
    assert main(["lag", "--log", str(log)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["lag_pct"]) == pytest.approx(0.5, abs=1e-4)
    assert float(figures["gain_mv_fc"]) == pytest.approx(17.0)
    log.write_text("\n".join(lines[:4]) + "\n")
    assert main(["lag", "--log", str(log)]) == 1
    assert "lag_pct" not in capsys.readouterr().out


# codes 0 and 1 with lines of their own, each change followed by a pumped and an empty slot
CODE_LINES = {0: dict(gain=0.0185, offset=0.47, pump=20.5), 1: dict(gain=0.0165, offset=0.52, pump=21.5)}


def change_run(errors=None):
    errors = errors or {}
    plan = [(0, "lead", 0, 0), (0, "pump", 35, 1), (0, "gain_low", 0, 0), (0, "gain_high", 20, 0),
            (1, "change", 35, 1), (1, "after_change", 0, 0), (1, "gain_low", 0, 0), (1, "gain_high", 20, 0),
            (1, "pump", 35, 1), (0, "change", 35, 1), (0, "after_change", 0, 0)]
    return [slot(index, role, charge, msb, error_fc=errors.get(index, 0.0), valid=int(index > 0), code=code,
                 **CODE_LINES[code]) for index, (code, role, charge, msb) in enumerate(plan)]


def test_each_code_takes_its_own_line():
    result = reconstruct(change_run())
    assert result["lines"][0] == pytest.approx({"gain_mv_fc": 18.5, "pump_fc": 20.5})
    assert result["lines"][1] == pytest.approx({"gain_mv_fc": 16.5, "pump_fc": 21.5})
    assert result["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_change_slot_error_in_either_order():
    # 0.42 fC is 1% of 42 fC, read through code 1's line and pump height
    first = reconstruct(change_run({4: 0.42, 10: -0.21}))
    second = reconstruct(change_run({4: -0.21, 10: 0.42}))
    assert first["error_pct"] == pytest.approx(1.0)
    assert second["error_pct"] == pytest.approx(1.0)
    rows = {row["index"]: row for row in first["rows"]}
    assert rows[4]["error_fc"] == pytest.approx(0.42)
    assert rows[10]["error_fc"] == pytest.approx(-0.21)


def test_a_code_without_its_own_line_fails():
    slots = [item for item in change_run() if not (item["code"] == 1 and item["role"] == "pump")]
    with pytest.raises(SlotError, match="role pump"):
        reconstruct(slots)


def test_change_command_prints_worst_slot(tmp_path, capsys):
    log = tmp_path / "run.log"
    lines = [f"slot index={item['index']} code={item['code']} role={item['role']} charge_fc={item['charge_fc']} "
             f"col_v={item['col_v']:.9f} msb={item['msb']} valid={item['valid']}" for item in change_run({5: 0.84})]
    log.write_text("\n".join(lines) + "\n")
    assert main(["code_change", "--log", str(log)]) == 0
    figures = printed(capsys)
    assert float(figures["error_pct"]) == pytest.approx(2.0, abs=1e-4)
    assert "gain_mv_fc" not in figures
    log.write_text("\n".join(lines).replace("valid=1", "valid=0", 5) + "\n")
    assert main(["code_change", "--log", str(log)]) == 1
    assert "error_pct" not in capsys.readouterr().out
