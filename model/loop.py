import dataclasses
import math

import numpy as np
from scipy.linalg import expm

from model import pump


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
    # A unit of flying capacitance cfly has the conductance factor * clock_hz * cfly below its open-circuit
    # voltage, in series with a current limit of limit_factor * clock_hz * cfly * vdd, which it nears with
    # VPP far below the open-circuit voltage. The hold unit and the 1 pF units have phase drivers of
    # their own, so each kind has its own factors and open-circuit ratio.
    hold_open_ratio: float = 2.88
    hold_factor: float = 1.8
    hold_limit_factor: float = 1.7
    open_ratio: float = 2.85            # 1 pF units
    boost_factor: float = 2.0
    boost_limit_factor: float = 1.5
    hold_cfly: float = 0.5e-12
    boost_cfly: float = 1e-12           # boost1, boost2 and assist each
    v_precharge: float = 0.45           # VPP held by the precharge devices with the pump stopped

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

    def running_units(self, boost, assist):
        """(flying capacitance, factor, limit factor, open-circuit voltage) of each kind of unit running."""
        boosted = 2 * bool(boost) + bool(assist)
        return (
            (self.hold_cfly, self.hold_factor, self.hold_limit_factor, self.hold_open_ratio * self.vdd),
            (boosted * self.boost_cfly, self.boost_factor, self.boost_limit_factor, self.open_ratio * self.vdd),
        )

    def pump_current(self, vpp, boost=False, assist=False):
        """Current of the running units into VPP.

        Each unit gives g x / (1 + |g x| / limit) with x = voc - vpp, so a unit is the slow-switching
        conductance g in series with its current limit.
        """
        total = 0.0
        for cfly, factor, limit_factor, voc in self.running_units(boost, assist):
            if cfly:
                total += pump.limited_current(vpp, voc, factor * self.clock_hz * cfly,
                                              limit_factor * self.clock_hz * cfly * self.vdd)
        return total

    def pump_conductance(self, vpp, boost=False, assist=False):
        """-d pump_current / d vpp."""
        total = 0.0
        for cfly, factor, limit_factor, voc in self.running_units(boost, assist):
            if cfly:
                conductance = factor * self.clock_hz * cfly
                limit = limit_factor * self.clock_hz * cfly * self.vdd
                total += conductance / (1 + conductance * abs(voc - vpp) / limit) ** 2
        return total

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
    "hold_factor": (1.0, 2.6),
    "hold_limit_factor": (1.0, 2.4),
    "boost_factor": (1.0, 2.6),
    "boost_limit_factor": (1.0, 2.4),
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
        """Exact step of the rail and gate network with the pump linearised at the present VPP."""
        p = self.parameters
        g_pump = i_pump = 0.0
        if self.pumping:
            g_pump = p.pump_conductance(self.vpp, boost, assist)
            i_pump = p.pump_current(self.vpp, boost, assist) + g_pump * self.vpp
        transition = _transition(p, round(h * 1e15), g_pump, i_pump, gate_en, div_en)
        state = transition @ np.array([self.vpp, self.gate, 1.0])
        self.vpp = max(state[0], p.v_precharge)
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


def _transition(p, h_fs, g_pump, i_pump, gate_en, div_en):
    """Step matrix of the linear rail and gate network, acting on [vpp, gate, 1].

    c_reservoir dvpp/dt = i_pump - g_pump vpp - load - vpp / r_divider - g_driver (vpp - gate)
    c_gate dgate/dt = g_driver (vpp - gate) with gate_en, else -g_driver gate
    """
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
