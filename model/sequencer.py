import dataclasses

# STATES
OFF, SETTLE, RAMP, CONNECT, ON, DRAIN = range(6)

SETTLE_CYCLES = 16
DISCHARGE_CYCLES = 8
CONNECT_CYCLES = 32
HIGH_CYCLES = 8
DRAIN_CYCLES = 8
WAKE_CYCLES = 256


@dataclasses.dataclass
class Outputs:
    bias_en: bool = False
    div_en: bool = False
    pump_en: bool = False
    boost: bool = False
    assist: bool = False
    gate_en: bool = False
    ready: bool = False
    timeout: bool = False


class Sequencer:
    """Cycle model of the sequencer, register for register as in its RTL.

    The logic sits on the switched rail behind the always-on part: the sleep latch, the clock gate,
    the power-good pair and the isolation of the outputs. clock() stands for one rising edge of CLK
    with the raw PD, vpp_ok and RST_N as they are just before it. Those levels act on the sleep latch
    and the resets at once, before the edge.
    """

    def __init__(self):
        self.sleep = False
        self.pg_first = self.pg = False
        self._reset_logic()

    def reset(self):
        """RST_N low between edges."""
        self.settle(True, False)

    def _reset_logic(self):
        self.state = OFF
        self.count = 0
        self.wake_count = 0
        self.pd_sync = [True, True]
        self.ok_sync = [False, False]
        self.ok_last = False
        self.high_count = 0
        self.low_seen = False
        self.rise_seen = False
        self.idle = True
        self.registers = Outputs()

    @property
    def outputs(self):
        """The outputs after isolation, at their OFF values while pg is low."""
        return Outputs(**{name: value and self.pg for name, value in dataclasses.asdict(self.registers).items()})

    def waking(self):
        return self.state in (SETTLE, RAMP, CONNECT)

    # ALWAYS-ON PART
    def settle(self, pd, rst_n=True):
        """The asynchronous paths: the reset-dominant sleep latch, the power-good reset and the logic's reset."""
        if not (pd and rst_n):
            self.sleep = False
        elif self.idle or not self.pg:
            self.sleep = True
        if self.sleep or not rst_n:
            self.pg_first = self.pg = False
        if not (rst_n and self.pg):
            self._reset_logic()

    def clock_enable(self, pd):
        """The logic's own enable, the inverse of its clock_stop output."""
        if self.state not in (OFF, ON):
            return True
        resting = self.state == OFF and not self.registers.timeout   # PD level at which the clock stops
        return not (bool(pd) == resting and self.pd_sync == [resting, resting])

    def gate_enable(self, pd, rst_n=True):
        """True if the gated clock passes the next CLK edge."""
        self.settle(pd, rst_n)
        return not self.sleep and not (not self.clock_enable(pd) and self.pg)

    def clock(self, pd, vpp_ok, rst_n=True):
        pd, vpp_ok, rst_n = bool(pd), bool(vpp_ok), bool(rst_n)
        if self.gate_enable(pd, rst_n):
            if self.pg:
                self._clock_logic(pd, vpp_ok)
            if rst_n:
                self.pg_first, self.pg = True, self.pg_first
        self.settle(pd, rst_n)
        return self.outputs

    # LOGIC
    def _clock_logic(self, pd, vpp_ok):
        pd_s, ok_s = self.pd_sync[1], self.ok_sync[1]
        state_next, count_next, timeout_next = self._next(pd_s, ok_s)
        pd_sync_next = [pd, self.pd_sync[0]]

        # COMPARATOR PROOF
        if self.state == OFF:
            low_seen = rise_seen = False
        else:
            low_seen = self.low_seen or (self.state == SETTLE and self.count == DISCHARGE_CYCLES - 1 and not ok_s)
            rise_seen = self.rise_seen or (self.low_seen and ok_s and not self.ok_last)

        # OUTPUTS
        self.registers = Outputs(
            bias_en=state_next != OFF,
            div_en=state_next != OFF and not (state_next == SETTLE and count_next < DISCHARGE_CYCLES),
            pump_en=state_next not in (OFF, SETTLE),
            boost=state_next == RAMP,
            assist=state_next in (RAMP, CONNECT),
            gate_en=state_next in (CONNECT, ON),
            ready=state_next == ON,
            timeout=timeout_next,
        )
        self.idle = state_next == OFF and not timeout_next and pd_sync_next == [True, True]

        # REGISTERS
        self.wake_count = (self.wake_count + 1) % 256 if self.waking() else 0
        self.high_count = 0 if not ok_s else min(self.high_count + 1, 15)
        self.ok_last = ok_s
        self.pd_sync = pd_sync_next
        self.ok_sync = [vpp_ok, self.ok_sync[0]]
        self.low_seen, self.rise_seen = low_seen, rise_seen
        self.state, self.count = state_next, count_next

    def _next(self, pd_s, ok_s):
        state, count = self.state, self.count
        timeout = self.registers.timeout
        state_next, count_next, timeout_next = state, (count + 1) % 32, timeout
        if state == OFF:
            count_next = 0
            if pd_s:
                timeout_next = False
            elif not timeout:
                state_next = SETTLE
        elif state == SETTLE:
            if count == SETTLE_CYCLES - 1:
                state_next, count_next = RAMP, 0
        elif state == RAMP:
            count_next = 0
            if ok_s:
                state_next = CONNECT
        elif state == CONNECT:
            if count >= CONNECT_CYCLES - 1:
                count_next = count
                if self.rise_seen and self.high_count >= HIGH_CYCLES:
                    state_next = ON
        elif state == ON:
            count_next = 0
        elif state == DRAIN:
            if count == DRAIN_CYCLES - 1:
                state_next, count_next = OFF, 0

        if (self.waking() or state == ON) and pd_s:
            state_next, count_next = DRAIN, 0
        elif self.waking() and self.wake_count == WAKE_CYCLES - 1:
            state_next, count_next, timeout_next = DRAIN, 0, True
        return state_next, count_next, timeout_next
