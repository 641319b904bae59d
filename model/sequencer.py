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
    """Cycle model of the wake and power-down sequencer, register for register as in its RTL.

    clock() stands for one rising edge of CLK with the raw PD and vpp_ok as they are just before it.
    """

    def __init__(self):
        self.reset()

    def reset(self):
        self.state = OFF
        self.count = 0
        self.wake_count = 0
        self.pd_sync = [True, True]
        self.ok_sync = [False, False]
        self.ok_last = False
        self.high_count = 0
        self.low_seen = False
        self.rise_seen = False
        self.outputs = Outputs()

    def waking(self):
        return self.state in (SETTLE, RAMP, CONNECT)

    def clock_enable(self, pd):
        if self.state not in (OFF, ON):
            return True
        resting = self.state == OFF and not self.outputs.timeout   # PD level at which the clock stops
        return not (bool(pd) == resting and self.pd_sync == [resting, resting])

    def clock(self, pd, vpp_ok):
        if not self.clock_enable(pd):
            return self.outputs
        pd_s, ok_s = self.pd_sync[1], self.ok_sync[1]
        state_next, count_next, timeout_next = self._next(pd_s, ok_s)

        # COMPARATOR PROOF
        if self.state == OFF:
            low_seen = rise_seen = False
        else:
            low_seen = self.low_seen or (self.state == SETTLE and self.count == DISCHARGE_CYCLES - 1 and not ok_s)
            rise_seen = self.rise_seen or (self.low_seen and ok_s and not self.ok_last)

        # OUTPUTS
        waking_next = state_next in (SETTLE, RAMP, CONNECT)
        self.outputs = Outputs(
            bias_en=state_next != OFF,
            div_en=state_next != OFF and not (state_next == SETTLE and count_next < DISCHARGE_CYCLES),
            pump_en=state_next not in (OFF, SETTLE),
            boost=state_next == RAMP,
            assist=state_next in (RAMP, CONNECT),
            gate_en=state_next in (CONNECT, ON),
            ready=state_next == ON,
            timeout=timeout_next,
        )

        # REGISTERS
        self.wake_count = (self.wake_count + 1) % 256 if self.waking() else 0
        self.high_count = 0 if not ok_s else min(self.high_count + 1, 15)
        self.ok_last = ok_s
        self.pd_sync = [pd, self.pd_sync[0]]
        self.ok_sync = [vpp_ok, self.ok_sync[0]]
        self.low_seen, self.rise_seen = low_seen, rise_seen
        self.state, self.count = state_next, count_next
        return self.outputs

    def _next(self, pd_s, ok_s):
        state, count = self.state, self.count
        state_next, count_next, timeout_next = state, (count + 1) % 32, self.outputs.timeout
        if state == OFF:
            count_next = 0
            if pd_s:
                timeout_next = False
            elif not self.outputs.timeout:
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
