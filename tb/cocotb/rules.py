import dataclasses

# SEQUENCER TIMING
SETTLE_CYCLES = 16
DISCHARGE_CYCLES = 8
CONNECT_CYCLES = 32
HIGH_CYCLES = 8
DRAIN_CYCLES = 8
WAKE_CYCLES = 256
ACK_CYCLES = 4          # READY falls, a wake starts or TIMEOUT clears within this many edges of PD
SYNC_CYCLES = 2         # stages of the PD synchroniser
RAIL_CYCLES = 2         # gated edges from the header turning on to pg high

# RAIL
VPP_LOW = 2.3
VPP_HIGH = 2.7
GATE_OFF = 0.1          # GATE when the pump and divider stop

OUTPUTS = ("bias_en", "div_en", "pump_en", "boost", "assist", "gate_en", "ready")

# OUTPUT PATTERN OF EACH STATE
# DISCHARGE is the first part of SETTLE, with the divider held discharged.
PATTERNS = {
    "OFF":       (0, 0, 0, 0, 0, 0, 0),
    "DISCHARGE": (1, 0, 0, 0, 0, 0, 0),
    "SETTLE":    (1, 1, 0, 0, 0, 0, 0),
    "RAMP":      (1, 1, 1, 1, 1, 0, 0),
    "CONNECT":   (1, 1, 1, 0, 1, 1, 0),
    "ON":        (1, 1, 1, 0, 0, 1, 1),
    "DRAIN":     (1, 1, 1, 0, 0, 0, 0),
}
STATE_OF = {pattern: name for name, pattern in PATTERNS.items()}

SUCCESSORS = {
    "OFF":       {"OFF", "DISCHARGE"},
    "DISCHARGE": {"DISCHARGE", "SETTLE", "DRAIN"},
    "SETTLE":    {"SETTLE", "RAMP", "DRAIN"},
    "RAMP":      {"RAMP", "CONNECT", "DRAIN"},
    "CONNECT":   {"CONNECT", "ON", "DRAIN"},
    "ON":        {"ON", "DRAIN"},
    "DRAIN":     {"DRAIN", "OFF"},
}
WAKING = {"DISCHARGE", "SETTLE", "RAMP", "CONNECT"}


def decode(levels):
    """State named by the output levels, or None for a pattern that no state drives."""
    try:
        return STATE_OF[tuple(int(levels[name]) for name in OUTPUTS)]
    except (KeyError, ValueError, TypeError):
        return None


@dataclasses.dataclass
class Sample:
    """Levels just before one rising CLK edge.

    Outputs and sleep are as the previous edge left them, pd, vpp_ok and rst_n as this edge sees them.
    gclk_pulses counts the rising edges of the gated clock at the previous CLK edge, sleep_pulses
    those that came with sleep high, and sleep_rises the rising edges of sleep since the last sample.
    pg is the always-on power good, None where it is not seen, and logic_known is False if a
    register of the logic was unknown while pg was high.
    vpp and gate come from the loop model, None where no model runs.
    """

    levels: dict
    pd: int
    vpp_ok: int
    rst_n: int = 1
    timeout: int = 0
    gclk_pulses: int = 1
    sleep: int = 0
    pg: int = None
    sleep_pulses: int = 0
    sleep_rises: int = 0
    logic_known: bool = True
    vpp: float = None
    gate: float = None
    state: str = None
    pd_sync: tuple = (1, 1)     # synchroniser stages as this edge finds them
    ok_sync: tuple = (0, 0)
    powered: int = 1            # the logic out of reset on a powered rail at this edge


class Rules:
    """Checks each sample against the sequencer's documented rules and the rail limits.

    The synchronisers of PD and vpp_ok are followed stage by stage over the edges that the gated
    clock passed, so every rule reads the level that the logic acts on at that edge. The power-good
    pair is followed the same way: pg rises on the second gated edge after the header turns on, and
    the logic is held in reset while it is low.
    A rule that breaks counts once, with the first message kept.
    """

    def __init__(self):
        self.failures = {}
        self.checks = set()
        self.history = []
        self.pd_sync = (1, 1)
        self.ok_sync = (0, 0)
        self.pg_first = self.pg = 0
        self._clear_wake()

    def fail(self, rule, message):
        self.checks.add(rule)
        self.failures.setdefault(rule, message)

    def expect(self, rule, condition, message):
        self.checks.add(rule)
        if not condition:
            self.failures.setdefault(rule, message)
        return bool(condition)

    def _clear_wake(self):
        self.run = 0                # samples in the present state
        self.waking = 0             # samples in waking states since OFF
        self.discharge_end = None   # index of the last DISCHARGE sample of this wake
        self.proof_low = False
        self.rise_at = None
        self.gate_low = 0           # samples since gate_en was last high

    # HELPERS
    def _raw(self, name, first, last):
        """Raw pd or vpp_ok at sample indices first..last, oldest first; None before the record."""
        if first < 0:
            return None
        return [getattr(self.history[index], name) for index in range(first, last + 1)]

    def _since(self, name, value, count):
        values = self._raw(name, len(self.history) - count, len(self.history) - 1)
        return values is not None and all(v == value for v in values)

    def _powered_since(self, count):
        values = self._raw("powered", len(self.history) - count, len(self.history) - 1)
        return values is not None and all(values)

    def pd_s(self, edge):
        return self.history[edge].pd_sync[1]

    def ok_s(self, edge):
        return self.history[edge].ok_sync[1]

    def reset_asserted(self, levels, timeout):
        """Asynchronous reset: every output low at once."""
        known = all(str(levels[name]) in "01" for name in OUTPUTS) and str(timeout) in "01"
        self.expect("reset_clears_outputs", known and decode(levels) == "OFF" and int(timeout) == 0,
                    f"outputs {levels}, timeout {timeout} with rst_n low")

    def sample(self, sample):
        index = len(self.history)
        where = f"sample {index}"
        known = (all(str(sample.levels[name]) in "01" for name in OUTPUTS) and str(sample.timeout) in "01"
                 and str(sample.sleep) in "01")
        message = f"{where}: unknown output in {sample.levels}, timeout {sample.timeout}, sleep {sample.sleep}"
        if not self.expect("outputs_known", known, message):
            self.history.clear()
            self._clear_wake()
            return
        previous = self.history[-1] if self.history else None
        sample = dataclasses.replace(sample, levels={name: int(sample.levels[name]) for name in OUTPUTS},
                                     timeout=int(sample.timeout), sleep=int(sample.sleep), state=decode(sample.levels))
        state, timeout = sample.state, sample.timeout
        self.expect("state_pattern", state is not None, f"{where}: outputs {sample.levels} match no state")
        pulses = sample.gclk_pulses

        # POWER GOOD AND SYNCHRONISERS AT THE PREVIOUS EDGE
        pg_before = self.pg
        logic_ran = previous is not None and previous.rst_n and pg_before
        if previous is not None and previous.rst_n and not previous.sleep and pulses:
            self.pg_first, self.pg = 1, self.pg_first
        pg_edge = self.pg
        if not logic_ran:
            self.pd_sync, self.ok_sync = (1, 1), (0, 0)
        elif pulses:
            self.pd_sync = (previous.pd, self.pd_sync[0])
            self.ok_sync = (previous.vpp_ok, self.ok_sync[0])
        if previous is not None:
            self._clock_gate(index, previous, pulses, pg_before)
            self._sleep(index, previous, sample, pulses, logic_ran, pg_edge)

        # ASYNCHRONOUS RESETS
        if sample.sleep or sample.sleep_rises or not sample.rst_n:
            self.pg_first = self.pg = 0
        if not (sample.rst_n and self.pg):
            self.pd_sync, self.ok_sync = (1, 1), (0, 0)
        if sample.pg is not None:
            self.expect("power_good", sample.pg == self.pg,
                        f"{where}: pg {sample.pg}, expected {self.pg} on the second gated edge after the rail starts")
        if not self.pg:
            self.expect("isolation", state == "OFF" and not timeout,
                        f"{where}: outputs {sample.levels}, timeout {timeout} with pg low")
        self.expect("logic_reset_before_use", sample.logic_known,
                    f"{where}: unknown register in the logic with pg high")
        self.expect("no_clock_in_sleep", sample.sleep_pulses == 0,
                    f"{where}: {sample.sleep_pulses} gated-clock pulses in sleep")
        sample.pd_sync, sample.ok_sync = self.pd_sync, self.ok_sync
        sample.powered = int(bool(sample.rst_n and self.pg))
        self.history.append(sample)

        if not sample.rst_n:
            self.reset_asserted(sample.levels, timeout)
            self.history[:] = [sample]
            self._clear_wake()
            return
        if state is None:
            return

        last = previous.state if previous is not None and previous.rst_n else None
        if last is not None:
            self._transition(index, last, state, previous, sample)
        self._levels(index, state, timeout, sample)

        self.run = self.run + 1 if state == last else 1
        self.gate_low = 0 if sample.levels["gate_en"] else self.gate_low + 1
        if state in WAKING:
            self.waking += 1
        elif state == "OFF":
            self._clear_wake()
            self.run = 1
        self.expect("wake_length", self.waking <= WAKE_CYCLES,
                    f"{where}: {self.waking} waking cycles without TIMEOUT")
        if state == "DISCHARGE":
            self.discharge_end = index
        self._proof(index, state)

    # SLEEP
    def _rests_after_edge(self, previous, pulses, logic_ran):
        """True if the logic rests in OFF with TIMEOUT clear after the previous edge.

        It is read from the sample before the edge, because sleep isolates the outputs that the edge set.
        """
        if not logic_ran:
            return True
        if not pulses:
            return previous.state == "OFF" and not previous.timeout
        if previous.state == "OFF":
            return bool(previous.pd_sync[1])
        if previous.state == "DRAIN":
            return self.run == DRAIN_CYCLES and not previous.timeout
        return False

    def _sleep(self, index, previous, sample, pulses, logic_ran, pg_edge):
        """sleep rises where the logic rests and nowhere else, and falls at once with PD or RST_N."""
        where = f"sample {index}"
        rises = sample.sleep_rises or (sample.sleep and not previous.sleep)
        if rises:
            # PD may have fallen again since, so it counts high if it was at the edge or is now.
            rests = self._rests_after_edge(previous, pulses, logic_ran) and (previous.pd or sample.pd)
        else:
            rests = sample.state == "OFF" and not sample.timeout and sample.rst_n and sample.pd
        # With pg low the logic is held in reset, which is the resting OFF, so sleep follows PD and RST_N.
        held = not pg_edge and (rises or (sample.pd and sample.rst_n))
        rests = bool((rests and pg_edge and self.pd_sync == (1, 1)) or held)
        if rises:
            self.expect("sleep_entry", rests,
                        f"{where}: sleep rose after {previous.state}, TIMEOUT {previous.timeout}, "
                        f"synchroniser {self.pd_sync}, PD {sample.pd}, pg {pg_edge}")
        elif not sample.sleep:
            self.expect("sleep_at_rest", not rests,
                        f"{where}: the logic rests in OFF with PD high in both stages and TIMEOUT clear, no sleep")
        if not (sample.pd and sample.rst_n):
            self.expect("sleep_clears", not sample.sleep,
                        f"{where}: sleep high with PD {sample.pd}, RST_N {sample.rst_n}")

    # TRANSITIONS AND COUNTS
    # A state seen at sample index was chosen at edge index - 1.
    def _transition(self, index, last, state, previous, sample):
        where = f"sample {index}"
        edge = index - 1
        self.expect("transition", state in SUCCESSORS[last], f"{where}: {last} to {state}")
        run = self.run
        if state != last:
            if last == "DISCHARGE" and state == "SETTLE":
                self.expect("discharge_cycles", run == DISCHARGE_CYCLES, f"{where}: divider discharged for {run} cycles")
            if last == "SETTLE" and state == "RAMP":
                total = self.waking
                self.expect("settle_cycles", total == SETTLE_CYCLES, f"{where}: SETTLE lasted {total} cycles")
            if last == "DRAIN" and state == "OFF":
                self.expect("drain_cycles", run == DRAIN_CYCLES, f"{where}: DRAIN lasted {run} cycles")
            if last == "CONNECT" and state == "ON":
                self.expect("connect_cycles", run >= CONNECT_CYCLES, f"{where}: ON after {run} cycles of CONNECT")
                self._ready_rule(index)
            if state == "DRAIN":
                by_timeout = sample.timeout and not previous.timeout
                self.expect("drain_cause", by_timeout or self.pd_s(edge),
                            f"{where}: {last} to DRAIN with synchronised PD low and no TIMEOUT")
            if last == "OFF" and state == "DISCHARGE":
                self.expect("wake_needs_pd_low", not self.pd_s(edge) and not previous.timeout,
                            f"{where}: wake started with synchronised PD {self.pd_s(edge)}, TIMEOUT {previous.timeout}")
        else:
            if state == "DISCHARGE":
                self.expect("discharge_cycles", run < DISCHARGE_CYCLES, f"{where}: divider discharged past {run} cycles")
            if state == "SETTLE":
                self.expect("settle_cycles", self.waking < SETTLE_CYCLES, f"{where}: SETTLE past {self.waking} cycles")
            if state == "DRAIN":
                self.expect("drain_cycles", run < DRAIN_CYCLES, f"{where}: DRAIN past {run} cycles")
        if last == "CONNECT" and state == "CONNECT":
            self._ready_not_late(index)

        # PD PRIORITY
        if (last in WAKING or last == "ON") and self.pd_s(edge):
            self.expect("pd_priority", state == "DRAIN", f"{where}: {last} to {state} with synchronised PD high")

        # GATE PULLED LOW BEFORE THE PUMP AND DIVIDER STOP
        stopped = [name for name in ("pump_en", "div_en", "bias_en") if previous.levels[name] and not sample.levels[name]]
        if stopped and state == "OFF":
            self.expect("gate_first", self.gate_low >= DRAIN_CYCLES,
                        f"{where}: {stopped} fell {self.gate_low} cycles after gate_en")
            if sample.gate is not None:
                self.expect("gate_low_at_stop", sample.gate < GATE_OFF,
                            f"{where}: GATE at {sample.gate:.3f} V as {stopped} fell")

        # TIMEOUT
        if sample.timeout and not previous.timeout:
            self.expect("timeout_count", state == "DRAIN" and last in WAKING and self.waking == WAKE_CYCLES,
                        f"{where}: TIMEOUT rose in {state} after {self.waking} waking cycles")
        if previous.timeout and not sample.timeout:
            self.expect("timeout_held", last == "OFF" and self.pd_s(edge),
                        f"{where}: TIMEOUT fell in {last} with synchronised PD {self.pd_s(edge)}")

    def _ready_rule(self, index):
        """ON chosen at edge index - 1: the comparator proof and HIGH_CYCLES synchronised highs before it."""
        edge = index - 1
        highs = [self.ok_s(e) for e in range(edge - HIGH_CYCLES, edge)] if edge >= HIGH_CYCLES else None
        self.expect("ready_high_cycles", highs is not None and all(highs),
                    f"sample {index}: READY with synchronised vpp_ok {highs} over the {HIGH_CYCLES} edges before")
        self.expect("ready_proof", self.proof_low and self.rise_at is not None and self.rise_at < edge,
                    f"sample {index}: READY without vpp_ok low after the discharge and a rise after it")

    def _ready_not_late(self, index):
        """CONNECT held at edge index - 1 although every condition of ON was met."""
        edge = index - 1
        highs = [self.ok_s(e) for e in range(edge - HIGH_CYCLES, edge)] if edge >= HIGH_CYCLES else [0]
        ready_due = (self.run >= CONNECT_CYCLES and all(highs) and not self.pd_s(edge)
                     and self.proof_low and self.rise_at is not None and self.rise_at < edge
                     and self.waking < WAKE_CYCLES)
        self.expect("ready_not_late", not ready_due, f"sample {index}: still CONNECT with every condition of ON met")

    def _proof(self, index, state):
        """The comparator proof on synchronised vpp_ok: low as the discharge ends, then rising."""
        if self.discharge_end == index:
            self.proof_low = not self.ok_s(index)
        elif self.proof_low and self.rise_at is None and state in WAKING and index > self.discharge_end:
            if self.ok_s(index) and not self.ok_s(index - 1):
                self.rise_at = index

    # CLOCK GATE
    def _clock_gate(self, index, previous, pulses, pg_before):
        """Gated-clock pulses at the previous edge.

        None in sleep, exactly one while pg is low (forced open, so the power-good pair gets its edges),
        and with the rail up none where the state waits on PD alone and raw PD agrees with both
        synchroniser stages, exactly one everywhere else.
        """
        edge = index - 1
        if pulses > 1:
            self.fail("gclk_glitch", f"sample {edge}: {pulses} gated-clock pulses in one cycle")
        if previous.sleep:
            self.expect("clock_shut_in_sleep", pulses == 0, f"sample {edge}: gated clock in sleep")
            return
        if not pg_before:
            self.expect("clock_forced_open", pulses == 1, f"sample {edge}: no gated clock with pg low")
            return
        state = previous.state
        resting = None
        if state == "ON":
            resting = 0
        elif state == "OFF":
            resting = 0 if previous.timeout else 1
        stops = resting is not None and previous.pd == resting and previous.pd_sync == (resting, resting)
        if stops:
            self.expect("clock_gated", pulses == 0, f"sample {edge}: clock runs in {state} with PD at rest")
        else:
            self.expect("clock_runs", pulses >= 1,
                        f"sample {edge}: no gated clock in {state}, PD {previous.pd}, synchroniser {previous.pd_sync}")

    # LEVELS AND THE RAIL
    def _levels(self, index, state, timeout, sample):
        where = f"sample {index}"
        self.expect("ready_without_timeout", not (sample.levels["ready"] and timeout), f"{where}: READY and TIMEOUT")
        if state == "ON" and sample.vpp is not None:
            self.expect("ready_rail", VPP_LOW <= sample.vpp <= VPP_HIGH and sample.gate >= VPP_LOW,
                        f"{where}: READY with VPP {sample.vpp:.3f} V, GATE {sample.gate:.3f} V")

        # PD ACKNOWLEDGE
        pd = self._raw("pd", index - ACK_CYCLES, index - 1)
        if pd is not None and pd[0] and state in ("ON", "CONNECT", "RAMP", "SETTLE", "DISCHARGE"):
            early = self.history[index - ACK_CYCLES].state
            if early in ("ON", "CONNECT", "RAMP", "SETTLE", "DISCHARGE"):
                self.fail("pd_acknowledge", f"{where}: {state} {ACK_CYCLES} cycles after PD rose in {early}")

        # WAKE START AND TIMEOUT CLEAR
        # A DRAIN that ends with PD already low gives one cycle of OFF, so both need OFF twice. From sleep
        # the count starts once pg is high, because the logic is held in reset until then.
        settled = state == "OFF" and index > ACK_CYCLES and self.history[index - 1].state == "OFF"
        if (settled and not timeout and not self.history[index - 1].timeout and self._since("pd", 0, ACK_CYCLES)
                and self._powered_since(ACK_CYCLES)):
            self.fail("wake_starts", f"{where}: OFF with PD low for {ACK_CYCLES} cycles on a powered rail")
        if settled and timeout and self._since("pd", 1, ACK_CYCLES):
            self.fail("timeout_clears", f"{where}: TIMEOUT still set {ACK_CYCLES} cycles after PD rose")

    # SUMMARY
    def summary(self):
        return {"checks": len(self.checks), "failed": sorted(self.failures),
                "messages": [self.failures[rule] for rule in sorted(self.failures)]}
