import numpy as np

from model.loop import Loop


def hold_slopes(parameters, vpp):
    """Rise and fall rates of VPP in hold (V/s), with the gate on VPP and the hold unit alone."""
    capacitance = parameters.c_reservoir + parameters.c_gate
    drain = parameters.load + vpp / parameters.r_divider
    return (parameters.pump_current(vpp) - drain) / capacitance, -drain / capacitance


def ripple(parameters, noise_rms=0.0, sigmas=3.0):
    """Highest and lowest VPP of the hold cycle.

    VPP passes each threshold by the comparator's travel on the slope there, and by up to one clock
    period more, because the clock gate acts on the next rising edge. noise_rms widens both ends by
    sigmas times the comparator noise, an estimate from .noise.
    """
    period = 1 / parameters.clock_hz
    rise, _ = hold_slopes(parameters, parameters.vth_high)
    _, fall = hold_slopes(parameters, parameters.vth_low)
    if not rise > 0:
        raise ValueError("the hold unit cannot lift VPP against its load")
    highest = parameters.vth_high + rise * (parameters.loop_delay(rise, rising=True) + period)
    lowest = parameters.vth_low + fall * (parameters.loop_delay(fall, rising=False) + period)
    return highest + sigmas * noise_rms, lowest - sigmas * noise_rms


def duty(parameters):
    """Share of the hold cycle in which the hold unit runs."""
    highest, lowest = ripple(parameters)
    middle = (highest + lowest) / 2
    rise, fall = hold_slopes(parameters, middle)
    swing = highest - lowest
    return (swing / rise) / (swing / rise + swing / -fall)


def hold_current(parameters, comparator, idle, switching):
    """Current from VDD in hold: the comparator, the idle clock buffer, and the hold unit's bursts,
    in which the tripler takes three times its output and the switching current of its drivers."""
    middle = np.mean(ripple(parameters))
    output = parameters.load + middle / parameters.r_divider
    return comparator + idle + 3 * output + duty(parameters) * switching


def simulate_hold(parameters, cycles, vpp=None):
    """The loop in ON for a number of clock cycles from vpp (the upper threshold by default).

    Returns the time axis and VPP at each period, and the vpp_ok flags.
    """
    loop = Loop(parameters, vpp=parameters.vth_high if vpp is None else vpp, gate=0.0)
    loop.gate = loop.vpp
    period = 1 / parameters.clock_hz
    levels, flags = [], []
    for _ in range(cycles):
        for _ in range(5):
            loop.step(period / 5, True, True, True, False, False, True)
            levels.append(loop.vpp)
            flags.append(loop.vpp_ok)
    time = period / 5 * np.arange(1, len(levels) + 1)
    return time, np.array(levels), np.array(flags)
