import dataclasses
import math
from functools import lru_cache

import numpy as np
from scipy.linalg import expm


@dataclasses.dataclass(frozen=True)
class LoopParameters:
    """Parameters of the analog loop, in SI units.

    The design values below come from the block sizes. model/fit.py replaces them with values
    fitted to block simulations at one corner.
    """

    vdd: float = 1.2
    clock_hz: float = 20e6
    load: float = 1e-6                  # sink on VPP

    # PUMP
    # A unit of flying capacitance cfly delivers (open_ratio * vdd - vpp) * factor * clock_hz * cfly,
    # but never more than limit_factor * clock_hz * cfly * vdd, which it reaches with VPP far below VPP open.
    open_ratio: float = 2.885
    hold_factor: float = 0.85
    boost_factor: float = 0.85
    limit_factor: float = 0.95
    hold_cfly: float = 0.5e-12
    boost_cfly: float = 1e-12           # boost1, boost2 and assist each
    v_precharge: float = 0.5            # VPP held by the precharge devices with the pump stopped

    # RAIL AND GATE
    c_reservoir: float = 60.2e-12
    c_gate: float = 10e-12
    r_driver: float = 1e3
    r_divider: float = 10.0e6

    # DETECTOR
    # The comparator flips once the overdrive integrated past a threshold reaches the area below,
    # and then after the fixed delay, so a ramp of slope s sees delay + sqrt(2 area / s).
    vth_high: float = 2.485
    vth_low: float = 2.425
    rise_delay: float = 50e-9
    rise_area: float = 4e-9             # V s
    fall_delay: float = 50e-9
    fall_area: float = 4e-9             # V s

    @property
    def voc(self):
        return self.open_ratio * self.vdd

    def hold_conductance(self):
        return self.hold_factor * self.clock_hz * self.hold_cfly

    def boost_conductance(self):
        return self.boost_factor * self.clock_hz * self.boost_cfly

    def pump(self, boost, assist):
        """Conductance and current limit of the running units."""
        boosted = 2 * boost + assist
        conductance = self.hold_conductance() + boosted * self.boost_conductance()
        cfly = self.hold_cfly + boosted * self.boost_cfly
        return conductance, self.limit_factor * self.clock_hz * cfly * self.vdd

    def pump_current(self, vpp, boost=False, assist=False):
        conductance, limit = self.pump(boost, assist)
        return min(conductance * (self.voc - vpp), limit)

    def loop_delay(self, slope, rising=True):
        """Threshold crossing to vpp_ok flip for a ramp of slope V/s."""
        delay, area = (self.rise_delay, self.rise_area) if rising else (self.fall_delay, self.fall_area)
        return delay + math.sqrt(2 * area / abs(slope))

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)

    def extreme(self, name, end):
        """A copy with one parameter at the low or high end of RANGES."""
        low, high = RANGES[name]
        return self.replace(**{name: {"low": low, "high": high}[end]})


DESIGN = LoopParameters()

# Ranges the sequencer must cope with: pump strength from slow to fast corners, thresholds
# with the corner and random offset budget, and loop delays from none to twice the design target.
RANGES = {
    "hold_factor": (0.5, 1.0),
    "boost_factor": (0.5, 1.0),
    "limit_factor": (0.6, 1.1),
    "vth_high": (2.465, 2.505),
    "vth_low": (2.405, 2.445),
    "rise_delay": (0.0, 300e-9),
    "rise_area": (0.0, 1.6e-8),
    "fall_delay": (0.0, 300e-9),
    "fall_area": (0.0, 1.6e-8),
}


class Loop:
    """Time-stepping model of the pump, rail, gate driver and detector.

    Drive it from the sequencer's outputs:

        loop = Loop(DESIGN)
        vpp_ok = loop.step(dt, bias_en, div_en, pump_en, boost, assist, gate_en)

    step() advances the model by dt seconds with the six outputs held, and returns vpp_ok at the
    end of the step. The attributes vpp, gate (volts), vpp_ok, pumping and time (seconds) can be
    read at any moment, and vpp and gate can be set to start from a charged rail.

    The clock gate of the pump samples pump_en and not vpp_ok at each rising clock edge, which
    the model places at every multiple of 1 / clock_hz from its time zero. A caller that steps
    from one rising edge to the next, with the sequencer's outputs as they were after the first,
    gets the one-cycle lag of the circuit. The hold unit runs whenever the pump runs, boost1 and
    boost2 only with boost, and the assist unit only with assist. With bias_en or div_en low,
    vpp_ok is low. With gate_en high the driver connects GATE to VPP, otherwise it holds GATE at 0 V.
    """

    largest_step = 5e-9

    def __init__(self, parameters=DESIGN, vpp=None, gate=0.0):
        if not isinstance(parameters, LoopParameters):
            raise TypeError("parameters must be a LoopParameters")
        self.parameters = parameters
        self.vpp = parameters.v_precharge if vpp is None else float(vpp)
        self.gate = float(gate)
        self.vpp_ok = False
        self.pumping = False
        self.time = 0.0
        self._area = 0.0
        self._flip_at = None

    def step(self, dt, bias_en, div_en, pump_en, boost, assist, gate_en):
        if not dt >= 0:
            raise ValueError(f"time step must be 0 or more, not {dt}")
        period = 1 / self.parameters.clock_hz
        end = self.time + dt
        while end - self.time > 1e-15:
            edge = (math.floor(self.time / period + 1e-6) + 1) * period
            stop = min(end, edge, self.time + self.largest_step)
            if self._flip_at is not None:
                stop = min(stop, max(self._flip_at, self.time + 1e-15))
            h = stop - self.time
            before = self.vpp
            self._advance(h, bool(div_en), bool(boost), bool(assist), bool(gate_en))
            self.time = stop
            self._compare(h, before, bool(bias_en) and bool(div_en))
            if abs(self.time - edge) <= 1e-15:
                self.pumping = bool(pump_en) and not self.vpp_ok
        return self.vpp_ok

    # RAIL AND GATE
    def _advance(self, h, div_en, boost, assist, gate_en):
        conductance, limit = self.parameters.pump(boost, assist)
        limited = conductance * (self.parameters.voc - self.vpp) > limit
        key = (round(h * 1e15), self.pumping, limited, boost, assist, gate_en, div_en)
        transition = _transition(self.parameters, *key)
        state = transition @ np.array([self.vpp, self.gate, 1.0])
        self.vpp = max(state[0], self.parameters.v_precharge)
        self.gate = state[1]

    # DETECTOR
    def _compare(self, h, before, enabled):
        p = self.parameters
        if not enabled:
            self.vpp_ok = False
            self._area = 0.0
            self._flip_at = None
            return

        if self._flip_at is None:
            if self.vpp_ok:
                overdrive = (p.vth_low - before, p.vth_low - self.vpp)
                delay, area = p.fall_delay, p.fall_area
            else:
                overdrive = (before - p.vth_high, self.vpp - p.vth_high)
                delay, area = p.rise_delay, p.rise_area
            if overdrive[1] > 0:
                self._area += (max(overdrive[0], 0) + overdrive[1]) / 2 * h
                if self._area >= area:
                    self._flip_at = self.time + delay
            else:
                self._area = 0.0

        if self._flip_at is not None and self.time >= self._flip_at - 1e-15:
            self.vpp_ok = not self.vpp_ok
            self._area = 0.0
            self._flip_at = None


@lru_cache(maxsize=4096)
def _transition(p, h_fs, pumping, limited, boost, assist, gate_en, div_en):
    """Exact step of the linear rail and gate network, acting on [vpp, gate, 1].

    c_reservoir dvpp/dt = i_pump - load - vpp / r_divider - g_driver (vpp - gate)
    c_gate dgate/dt = g_driver (vpp - gate) with gate_en, else -g_driver gate
    i_pump = g_pump (voc - vpp), or its limit while limited
    """
    g_pump, i_limit = p.pump(boost, assist) if pumping else (0.0, 0.0)
    i_pump = i_limit if limited else g_pump * p.voc
    if limited:
        g_pump = 0.0
    g_divider = 1 / p.r_divider if div_en else 0.0
    g_driver = 1 / p.r_driver

    conductance = np.array([
        [g_pump + g_divider + (g_driver if gate_en else 0.0), -g_driver if gate_en else 0.0],
        [-g_driver if gate_en else 0.0, g_driver],
    ])
    source = np.array([i_pump - p.load, 0.0])
    capacitance = np.array([p.c_reservoir, p.c_gate])

    rate = np.zeros((3, 3))
    rate[:2, :2] = -conductance / capacitance[:, None]
    rate[:2, 2] = source / capacitance
    return expm(rate * h_fs * 1e-15)
