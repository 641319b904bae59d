import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, First, RisingEdge, Timer
from cocotb.types import Logic, LogicArray

from model.loop import DESIGN, Loop
from rules import OUTPUTS, RAIL_CYCLES, Rules, Sample, decode

PERIOD_NS = 50
ANALOG_STEP_NS = 10
ANALOG_PHASE_NS = 5     # model steps between clock edges, never on one
ACTION_PHASE_NS = 12    # PD, reset and clock control change while CLK is high

# The logic's registers, unknown while its rail is off
LOGIC_REGISTERS = ("state", "count", "wake_count", "high_count", "pd_sync", "ok_sync", "ok_last", "low_seen",
                   "rise_seen", "timeout", "idle", "bias_en", "div_en", "pump_en", "boost", "assist", "gate_en",
                   "ready")


def level(signal):
    return str(signal.value)


class Harness:
    """The sequencer with the loop model standing in for the analog blocks.

    Every action of a case happens ACTION_PHASE_NS after a rising CLK edge, so await cycles()
    moves whole periods. The rules see one sample just before each CLK edge. When sleep rises the
    switched rail loses its supply, so every register of the logic is made unknown.
    """

    def __init__(self, dut, name, parameters=DESIGN, vpp=None):
        self.dut = dut
        self.name = name
        self.loop = Loop(parameters, vpp=vpp)
        self.rules = Rules()
        self.clock_running = True
        self.forced_ok = None
        self.gclk_pulses = 0
        self.gclk_total = 0
        self.sleep_pulses = 0
        self.sleep_rises = 0
        self.edges = 0
        self.notes = []
        self.gate_trace = []
        self._tasks = []

    # START AND STOP
    async def start(self):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.pd.value = 1
        dut.vpp_ok.value = 0
        await Timer(PERIOD_NS - round(get_sim_time("ns")) % PERIOD_NS, unit="ns")
        self._tasks = [cocotb.start_soon(self._clock()), cocotb.start_soon(self._analog()),
                       cocotb.start_soon(self._count_gclk()), cocotb.start_soon(self._lose_rail()),
                       cocotb.start_soon(self._watch_sleep_clear())]
        await Timer(ACTION_PHASE_NS, unit="ns")
        self.rules.reset_asserted(self.levels(), level(dut.timeout))
        await self.cycles(3)
        dut.rst_n.value = 1
        await self.cycles(RAIL_CYCLES + 1)

    def stop(self):
        for task in self._tasks:
            task.cancel()
        record = {"case": self.name, **self.rules.summary(), "notes": self.notes}
        path = os.environ.get("SEQUENCER_RECORD")
        if path:
            with open(path, "a") as file:
                file.write(json.dumps(record) + "\n")
        for message in record["messages"]:
            self.dut._log.error("%s: %s", self.name, message)
        return record

    # BACKGROUND
    async def _clock(self):
        dut = self.dut
        while True:
            if self.clock_running:
                self._sample()
                dut.clk.value = 1
                self.edges += 1
                await Timer(PERIOD_NS // 2, unit="ns")
                dut.clk.value = 0
                await Timer(PERIOD_NS - PERIOD_NS // 2, unit="ns")
            else:
                await Timer(PERIOD_NS, unit="ns")

    async def _analog(self):
        """The loop model, fed with the outputs as they are now.

        While CLK is stopped the pump gets no phases, so the model sees pump_en low.
        """
        dut = self.dut
        await Timer(ANALOG_PHASE_NS, unit="ns")
        while True:
            outputs = {name: level(getattr(dut, name)) == "1" for name in OUTPUTS}
            ok = self.loop.step(ANALOG_STEP_NS * 1e-9, outputs["bias_en"], outputs["div_en"],
                                outputs["pump_en"] and self.clock_running, outputs["boost"],
                                outputs["assist"], outputs["gate_en"])
            self.gate_trace.append((self.loop.time, self.loop.gate))
            dut.vpp_ok.value = int(ok) if self.forced_ok is None else self.forced_ok
            await Timer(ANALOG_STEP_NS, unit="ns")

    async def _count_gclk(self):
        while True:
            await RisingEdge(self.dut.gclk)
            self.gclk_pulses += 1
            self.gclk_total += 1
            if level(self.dut.sleep) != "0":
                self.sleep_pulses += 1

    async def _lose_rail(self):
        """Every register of the logic unknown once sleep has turned the header off."""
        while True:
            await RisingEdge(self.dut.sleep)
            self.sleep_rises += 1
            await Timer(1, unit="ns")
            if level(self.dut.sleep) == "1":
                for name in LOGIC_REGISTERS:
                    register = getattr(self.dut.u_logic, name)
                    width = len(register.value) if isinstance(register.value, LogicArray) else 1
                    register.value = LogicArray("X" * width) if width > 1 else Logic("X")

    async def _watch_sleep_clear(self):
        """sleep low 1 ns after PD or RST_N falls."""
        dut = self.dut
        while True:
            await First(FallingEdge(dut.pd), FallingEdge(dut.rst_n))
            await Timer(1, unit="ns")
            self.check("sleep_clears_at_once", level(dut.sleep) == "0",
                       f"sleep {level(dut.sleep)} 1 ns after PD {level(dut.pd)}, RST_N {level(dut.rst_n)} fell")

    def logic_known(self):
        return all(set(level(getattr(self.dut.u_logic, name)).upper()) <= set("01") for name in LOGIC_REGISTERS)

    def _sample(self):
        dut = self.dut
        pg = level(dut.u_always_on.pg)
        sample = Sample(levels=self.levels(), pd=int(level(dut.pd) == "1"), vpp_ok=int(level(dut.vpp_ok) == "1"),
                        rst_n=int(level(dut.rst_n) == "1"), timeout=level(dut.timeout),
                        gclk_pulses=self.gclk_pulses, sleep=level(dut.sleep), pg=int(pg) if pg in "01" else -1,
                        sleep_pulses=self.sleep_pulses, sleep_rises=self.sleep_rises,
                        logic_known=pg != "1" or self.logic_known(), vpp=self.loop.vpp, gate=self.loop.gate)
        self.gclk_pulses = 0
        self.sleep_pulses = 0
        self.sleep_rises = 0
        self.rules.sample(sample)

    # ACTIONS
    def levels(self):
        return {name: level(getattr(self.dut, name)) for name in OUTPUTS}

    def state(self):
        return decode(self.levels())

    def timeout(self):
        return level(self.dut.timeout) == "1"

    def ready(self):
        return level(self.dut.ready) == "1"

    def sleeping(self):
        return level(self.dut.sleep) == "1"

    def note(self, text):
        self.notes.append(text)
        self.dut._log.info("%s: %s", self.name, text)

    async def cycles(self, count):
        await Timer(count * PERIOD_NS, unit="ns")

    def pd(self, value):
        self.dut.pd.value = int(value)

    async def until(self, condition, limit):
        """Cycles until condition() holds, at most limit; True if it came."""
        for _ in range(limit):
            if condition():
                return True
            await self.cycles(1)
        return condition()

    async def until_state(self, name, limit):
        return await self.until(lambda: self.state() == name, limit)

    async def reset(self, cycles):
        """Asynchronous reset for a number of cycles, with every output checked at once."""
        self.dut.rst_n.value = 0
        await Timer(1, unit="ns")
        self.rules.reset_asserted(self.levels(), level(self.dut.timeout))
        await Timer(cycles * PERIOD_NS - 1, unit="ns")
        self.dut.rst_n.value = 1

    def stop_clock(self):
        self.clock_running = False

    def start_clock(self):
        self.clock_running = True

    def check(self, rule, condition, message):
        return self.rules.expect(rule, condition, f"{message} at {get_sim_time('ns'):.0f} ns")

    def rail_time(self, fraction, start):
        """Model time at which GATE first reaches fraction of its present value after start, or None."""
        target = fraction * self.loop.gate
        for time, gate in self.gate_trace:
            if time >= start and gate >= target:
                return time
        return None
