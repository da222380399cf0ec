import re

FULL_SCALE_FC = 42.0

SLOT_LINE = re.compile(r"^slot\b(.*)$")
FIELD = re.compile(r"(\w+)=(\S+)")


def whole(text):
    value = float(text)
    if not value.is_integer():
        raise ValueError(f"{text} is not a whole number")
    return int(value)


FIELDS = {"index": whole, "code": whole, "role": str, "charge_fc": float, "col_v": float, "msb": whole, "valid": whole}


class SlotError(ValueError):
    pass


def parse_slots(text):
    slots = []
    for number, line in enumerate(text.splitlines(), 1):
        match = SLOT_LINE.match(line.strip())
        if not match:
            continue
        fields = dict(FIELD.findall(match.group(1)))
        if set(fields) != set(FIELDS):
            raise SlotError(f"line {number}: slot fields {sorted(fields)} are not {sorted(FIELDS)}")
        try:
            slot = {name: kind(fields[name]) for name, kind in FIELDS.items()}
        except ValueError as error:
            raise SlotError(f"line {number}: {error}") from None
        for name in ("msb", "valid"):
            if slot[name] not in (0, 1):
                raise SlotError(f"line {number}: {name} is {slot[name]}")
        if slot["col_v"] != slot["col_v"]:
            raise SlotError(f"line {number}: col_v is not a number")
        slots.append(slot)
    if not slots:
        raise SlotError("no slot lines")
    indices = [slot["index"] for slot in slots]
    if len(set(indices)) != len(indices):
        raise SlotError("a slot index appears twice")
    return slots


def check_valid(slots):
    """The lead slot follows the controller's idle and must read not valid, and every judged slot valid."""
    for slot in slots:
        if slot["role"] == "lead" and slot["valid"]:
            raise SlotError(f"slot {slot['index']} is a lead slot and reads valid")
        if slot["role"] != "lead" and not slot["valid"]:
            raise SlotError(f"slot {slot['index']} ({slot['role']}) reads not valid")
