import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import RisingEdge, Timer

from model.loop import DESIGN, Loop
from rules import OUTPUTS, Rules, Sample, decode

PERIOD_NS = 50
ANALOG_STEP_NS = 10
ANALOG_PHASE_NS = 5     # model steps between clock edges, never on one
ACTION_PHASE_NS = 12    # PD, reset and clock control change while CLK is high


def level(signal):
    return str(signal.value)


class Harness:
    """The sequencer with the loop model standing in for the analog blocks.

    Every action of a case happens ACTION_PHASE_NS after a rising CLK edge, so await cycles()
    moves whole periods. The rules see one sample just before each CLK edge.
    """

    def __init__(self, dut, name, parameters=DESIGN, vpp=None):
        self.dut = dut
        self.name = name
        self.loop = Loop(parameters, vpp=vpp)
        self.rules = Rules()
        self.clock_running = True
        self.forced_ok = None
        self.gclk_pulses = 0
        self.edges = 0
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
                       cocotb.start_soon(self._count_gclk())]
        await Timer(ACTION_PHASE_NS, unit="ns")
        self.rules.reset_asserted(self.levels(), level(dut.timeout))
        await self.cycles(3)
        dut.rst_n.value = 1
        await self.cycles(2)

    def stop(self):
        for task in self._tasks:
            task.cancel()
        record = {"case": self.name, **self.rules.summary()}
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

    def _sample(self):
        dut = self.dut
        sample = Sample(levels=self.levels(), pd=int(level(dut.pd) == "1"), vpp_ok=int(level(dut.vpp_ok) == "1"),
                        rst_n=int(level(dut.rst_n) == "1"), timeout=level(dut.timeout),
                        gclk_pulses=self.gclk_pulses, vpp=self.loop.vpp, gate=self.loop.gate)
        self.gclk_pulses = 0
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
