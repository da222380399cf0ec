import math
import random
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

from chiq.model import Channel, Parameters

CYCLE_NS = 100
FULL_SCALE_FC = 42.0
SEED = 2013
COUNTS = Path("bench_counts.txt")

# idle after rst_n before the first slot, 12 us
START_IDLE_CYCLES = 120

# slot table, rise and fall in cycles as (multiple of u, offset)
TABLE = {
    "rst": ((0, 0), (4, 0)),
    "pre": ((0, 1), (4, 1)),
    "fb": ((4, 2), (40, 0)),
    "clr": ((0, 0), (5, 2)),
    "s1": ((5, 0), (12, 0)),
    "refclr": ((12, -5), (12, -4)),
    "refchg": ((12, -4), (12, 0)),
    "xfer": ((12, 1), (12, 3)),
    "arm": ((12, 1), (13, 3)),
    "s2": ((5, 0), (20, 0)),
    "valid": ((20, 0), (40, 0)),
}
OUTPUTS = (*TABLE, "msb", "tau")
IDLE = {name: int(name in ("rst", "pre", "clr")) for name in OUTPUTS}


@dataclass
class Slot:
    code: int
    charge_fc: float
    strays: tuple = ()
    cut: str | None = None
    cut_cycle: int | None = None
    run_low: tuple | None = None


# the 4 us slot ends rst two cycles early, and pre and fb follow it
SHORT_SLOT = {"rst": (0, 2), "pre": (1, 3), "fb": (4, 40)}


def slot_levels(code, cycle, pumped, first):
    u = code + 1
    levels = {name: int(rise * u + rise_offset <= cycle < fall * u + fall_offset)
              for name, ((rise, rise_offset), (fall, fall_offset)) in TABLE.items()}
    if u == 1:
        levels.update({name: int(rise <= cycle < fall) for name, (rise, fall) in SHORT_SLOT.items()})
    levels["msb"] = int(pumped and cycle >= 20 * u)
    levels["tau"] = code

    # the first slot after an idle reads not valid, and its msb stays low with valid
    if first:
        levels["valid"] = levels["msb"] = 0

    # the latch is open only between these two
    if cycle <= 12 * u:
        levels["pump_bit"] = 0
    elif cycle >= 13 * u + 3:
        levels["pump_bit"] = int(pumped)
    return levels


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.random = random.Random(SEED)
        self.channels = [Channel(Parameters.typical(), code=code) for code in range(8)]
        self.edges = []
        self.checks = 0
        self.failures = 0
        self.unknown_outputs = 0

    def check(self, what, actual, expected):
        self.checks += 1
        if actual != expected:
            self.failures += 1
            self.dut._log.error(f"{what}: {actual}, expected {expected}")

    def compare(self, where, levels):
        for name, expected in levels.items():
            value = getattr(self.dut, name).value
            if value.is_resolvable:
                actual = int(value)
            else:
                actual = str(value)
                self.unknown_outputs += 1
            self.check(f"{where} {name}", actual, expected)

    async def idle(self, where, cycles):
        for cycle in range(cycles):
            await FallingEdge(self.dut.clk)
            self.compare(f"{where}, cycle {cycle}", IDLE)

    # analog gate in front of the pump latch
    async def comparator_edge(self, delay_ns):
        await Timer(round(delay_ns * 1000), unit="ps")
        if self.dut.arm.value == 1 and self.dut.clr.value == 0:
            self.dut.pump_bit.value = 1

    async def latch_clear(self):
        while True:
            await RisingEdge(self.dut.clr)
            self.dut.pump_bit.value = 0

    def fire(self, delay_ns):
        if math.isfinite(delay_ns):
            self.edges.append(cocotb.start_soon(self.comparator_edge(delay_ns)))

    def drop_edges(self):
        for edge in self.edges:
            if not edge.done():
                edge.cancel()
        self.edges = []

    def plan(self):
        codes = [code for code in range(8) for _ in range(3)]
        self.random.shuffle(codes)
        slots = [Slot(code, self.random.uniform(0, FULL_SCALE_FC)) for code in codes]

        # the first slot after power-up pumps, so its msb must be held low
        slots[0].charge_fc = self.random.uniform(32, FULL_SCALE_FC)

        # empty slots with a comparator edge before xfer and one after arm falls
        for code in self.random.sample(range(8), 8):
            u = code + 1
            strays = (self.random.uniform(5 * u + 2, 12 * u + 1), self.random.uniform(13 * u + 3, 20 * u - 2))
            slots.append(Slot(code, 0.0, strays))

        # run low for a while after rst_n, once within the start-up idle and once past its end
        run_lows = [None, self.run_low(0, START_IDLE_CYCLES - 1), None,
                    self.run_low(START_IDLE_CYCLES + 1, START_IDLE_CYCLES + 10)]
        for cut, run_low in zip(("run", "reset", "run", "reset"), run_lows):
            code = self.random.randrange(8)
            cycle = self.random.randrange(1, 40 * (code + 1))
            slots.append(Slot(code, self.random.uniform(0, FULL_SCALE_FC), cut=cut, cut_cycle=cycle,
                              run_low=run_low))
        slots.append(Slot(self.random.randrange(8), self.random.uniform(0, FULL_SCALE_FC)))
        return slots

    def run_low(self, earliest, latest):
        """Idle cycles in which run falls and in which it is first seen high again, the latter in a range."""
        fall = self.random.randrange(0, START_IDLE_CYCLES - 10)
        return fall, self.random.randrange(max(fall + 2, earliest), latest + 1)

    async def start_up(self, where, run_low=None):
        """rst_n rises between edges, and the controller idles 120 cycles whatever run does."""
        self.dut.rst_n.value = 1
        cycles = max(START_IDLE_CYCLES, run_low[1] if run_low else 0)
        for cycle in range(cycles):
            await FallingEdge(self.dut.clk)
            self.compare(f"{where}, cycle {cycle}", IDLE)

            # run set here is seen from the next cycle
            if run_low and cycle == run_low[0]:
                self.dut.run.value = 0
            if run_low and cycle == run_low[1] - 1:
                self.dut.run.value = 1

    async def power_up(self, code):
        # run is high from the start, so only the controller's own idle holds the first slot back
        self.dut.rst_n.value = 0
        self.dut.run.value = 1
        self.dut.slot_sel.value = code
        self.dut.pump_bit.value = 0
        Clock(self.dut.clk, CYCLE_NS, unit="ns").start(start_high=False)
        cocotb.start_soon(self.latch_clear())

        await Timer(1, unit="ns")
        self.compare("power-up reset", IDLE)
        await self.idle("power-up reset held", 3)
        await self.start_up("power-up idle")

    async def run_slot(self, index, slot, next_code, first):
        u = slot.code + 1
        channel = self.channels[slot.code]
        pumped = channel.pump_bit(slot.charge_fc)
        decoy, select = sorted(self.random.sample(range(40 * u), 2))
        where = f"slot {index} code {slot.code} {slot.charge_fc:.2f} fC{' first' if first else ''} cycle"

        for cycle in range(slot.cut_cycle or 40 * u):
            await FallingEdge(self.dut.clk)
            self.compare(f"{where} {cycle}", slot_levels(slot.code, cycle, pumped, first))

            # edges timed from this sample, half a cycle into the slot
            if cycle == 0:
                self.fire((12 * u + 0.5) * CYCLE_NS + channel.crossing_ns(slot.charge_fc))
                for position in slot.strays:
                    self.fire((position - 0.5) * CYCLE_NS)

            if cycle == decoy:
                self.dut.slot_sel.value = self.random.choice([code for code in range(8) if code != next_code])
            if cycle == select:
                self.dut.slot_sel.value = next_code

    async def cut(self, slot, next_code):
        if slot.cut == "run":
            # the next slot starts on the first edge with run high again, with no start-up idle
            self.dut.run.value = 0
            await self.idle("run dropped", 3)
            self.drop_edges()
            self.dut.slot_sel.value = next_code
            self.dut.run.value = 1
        else:
            # between the sample and the next rising edge
            await Timer(self.random.randrange(5, 45), unit="ns")
            self.dut.rst_n.value = 0
            await Timer(1, unit="ns")
            self.compare("reset in slot", IDLE)
            await self.idle("reset in slot held", 3)
            self.drop_edges()
            self.dut.slot_sel.value = next_code
            await self.start_up("idle after reset", slot.run_low)


@cocotb.test(timeout_time=20, timeout_unit="ms")
async def controller(dut):
    bench = Bench(dut)
    slots = bench.plan()
    await bench.power_up(slots[0].code)

    first = True
    for index, slot in enumerate(slots):
        next_code = slots[min(index + 1, len(slots) - 1)].code
        await bench.run_slot(index, slot, next_code, first)
        first = bool(slot.cut)
        if slot.cut:
            await bench.cut(slot, next_code)

    COUNTS.write_text(f"checks = {bench.checks}\nfailures = {bench.failures}\n"
                      f"unknown_outputs = {bench.unknown_outputs}\n")
    dut._log.info(f"{bench.checks} checks, {bench.failures} failures, {bench.unknown_outputs} unknown outputs")
    assert bench.failures == 0 and bench.unknown_outputs == 0
