import argparse
import os
import sys

import numpy as np

from chiq.slots import FULL_SCALE_FC, SlotError, check_valid, parse_slots


def role(slots, name):
    found = [slot for slot in slots if slot["role"] == name]
    if len(found) != 1:
        raise SlotError(f"{len(found)} slots have role {name}, one is needed")
    return found[0]


def residue_line(slots):
    low, high = role(slots, "gain_low"), role(slots, "gain_high")
    if low["msb"] or high["msb"]:
        raise SlotError("a gain slot pumped, so it cannot set the residue line")
    span = high["charge_fc"] - low["charge_fc"]
    if span <= 0:
        raise SlotError("gain slots must rise in charge")
    gain = (high["col_v"] - low["col_v"]) / span
    if gain <= 0:
        raise SlotError(f"residue gain {gain * 1e3:.3g} mV/fC is not positive")
    offset = low["col_v"] - gain * low["charge_fc"]
    return gain, offset


def pump_height(slots, gain, offset):
    slot = role(slots, "pump")
    if not slot["msb"]:
        raise SlotError("the pump slot did not pump")
    return slot["charge_fc"] - (slot["col_v"] - offset) / gain


def line_deviations(slots):
    """Least-squares line through the unpumped line slots, and each line slot's distance from it in fC."""
    line = [slot for slot in slots if slot["role"] == "line"]
    if len(line) < 3:
        raise SlotError(f"{len(line)} line slots, at least three are needed")
    if any(slot["msb"] for slot in line):
        raise SlotError("a line slot pumped, so the residue was not held over its range")
    charge = np.array([slot["charge_fc"] for slot in line])
    column = np.array([slot["col_v"] for slot in line])
    if np.ptp(charge) <= 0:
        raise SlotError("line slots must span a range of charge")
    gain, offset = np.polyfit(charge, column, 1)
    if gain <= 0:
        raise SlotError(f"residue gain {gain * 1e3:.3g} mV/fC is not positive")
    return gain, (column - (offset + gain * charge)) / gain


def residue_linearity(slots):
    """Least-squares line through the unpumped line slots, and the worst slot's distance from it in fC."""
    gain, deviation = line_deviations(slots)
    return gain, float(np.max(np.abs(deviation)))


def lag(slots):
    """Charge read in an empty slot after a full-scale slot less that read in one after an empty slot, in fC."""
    gain, _ = residue_line(slots)
    if not role(slots, "full")["msb"]:
        raise SlotError("the full-scale slot did not pump")
    after_full, after_empty = role(slots, "after_full"), role(slots, "after_empty")
    if after_full["msb"] or after_empty["msb"]:
        raise SlotError("an empty slot pumped")
    if after_full["charge_fc"] != after_empty["charge_fc"]:
        raise SlotError("the two slots compared must carry the same charge")
    return (after_full["col_v"] - after_empty["col_v"]) / gain


def reconstruct(slots):
    """Each slot's charge from the residue line and pump height of the slots at its own code."""
    lines = {}
    for code in sorted({slot["code"] for slot in slots}):
        same = [slot for slot in slots if slot["code"] == code]
        gain, offset = residue_line(same)
        lines[code] = gain, offset, pump_height(same, gain, offset)
    rows = []
    for slot in slots:
        gain, offset, height = lines[slot["code"]]
        charge = (slot["col_v"] - offset) / gain + slot["msb"] * height
        rows.append(dict(slot, reconstructed_fc=charge, error_fc=charge - slot["charge_fc"]))
    worst = max(abs(row["error_fc"]) for row in rows if row["role"] != "lead")
    return {
        "lines": {code: {"gain_mv_fc": gain * 1e3, "pump_fc": height} for code, (gain, _, height) in lines.items()},
        "error_pct": 100 * worst / FULL_SCALE_FC,
        "rows": rows,
    }


def first_valid(rows):
    """The slot after the not-valid one that follows the start-up idle, the first that the controller gives."""
    ordered = sorted(rows, key=lambda row: row["index"])
    if [row["index"] for row in ordered] != list(range(len(ordered))):
        raise SlotError("slot indices do not run from 0 without a gap")
    if ordered[0]["valid"]:
        raise SlotError("the slot after the idle reads valid")
    if len(ordered) < 2 or not ordered[1]["valid"]:
        raise SlotError("no valid slot follows the slot after the idle")
    if ordered[1]["role"] in ("gain_low", "gain_high", "pump"):
        raise SlotError(f"the first valid slot sets the {ordered[1]['role']} figure, so its error shows nothing")
    return ordered[1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="reconstructed charge of a run of slots")
    parser.add_argument("bench", choices=["typ", "chain", "gain", "nearmiss", "residue", "lag", "code_change"])
    parser.add_argument("--log", help="run log, default $SIGNOFF_DIR/run.log")
    arguments = parser.parse_args(argv)
    path = arguments.log or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    try:
        with open(path) as handle:
            slots = parse_slots(handle.read())
        check_valid(slots)
        if arguments.bench == "gain":
            gain, _ = residue_line(slots)
            print(f"gain_mv_fc = {gain * 1e3:.5g}")
            return 0
        if arguments.bench == "residue":
            gain, worst = residue_linearity(slots)
            print(f"gain_mv_fc = {gain * 1e3:.5g}")
            print(f"linearity_pct = {100 * worst / FULL_SCALE_FC:.4g}")
            return 0
        if arguments.bench == "lag":
            gain, _ = residue_line(slots)
            difference = lag(slots)
            print(f"gain_mv_fc = {gain * 1e3:.5g}")
            print(f"lag_fc = {difference:.4g}")
            print(f"lag_pct = {100 * difference / FULL_SCALE_FC:.4g}")
            return 0
        result = reconstruct(slots)
        first = first_valid(result["rows"]) if arguments.bench == "typ" else None
    except (OSError, SlotError) as error:
        print(f"reconstruct: {error}", file=sys.stderr)
        return 1
    for row in result["rows"]:
        print(f"  slot {row['index']:2d} code {row['code']} {row['role']:12s} {row['charge_fc']:7.3f} fC "
              f"msb {row['msb']} valid {row['valid']} col {row['col_v']:.5f} V rebuilt {row['reconstructed_fc']:7.3f} fC "
              f"error {row['error_fc']:+.3f} fC")

    # a run of one code prints its line as figures, a run of several beside its slots
    lines = result["lines"]
    if len(lines) == 1:
        (line,) = lines.values()
        print(f"gain_mv_fc = {line['gain_mv_fc']:.5g}")
        print(f"pump_fc = {line['pump_fc']:.5g}")
    else:
        for code, line in lines.items():
            print(f"  code {code} gain {line['gain_mv_fc']:.5g} mV/fC pump {line['pump_fc']:.5g} fC")
    print(f"error_pct = {result['error_pct']:.4g}")
    if first:
        print(f"first_slot_error_pct = {100 * abs(first['error_fc']) / FULL_SCALE_FC:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
