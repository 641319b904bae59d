import math

import numpy as np

from model import detector
from model.loop import LoopParameters


class FitError(Exception):
    pass


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise FitError("a waveform holds a value that is not a number")


# RAIL

def cycle_currents(time, vpp, start, cycles, period, capacitance, leak):
    """Mean VPP and mean current into the rail over each clock cycle from start.

    The current is capacitance times the change over the cycle, plus leak(vpp) drawn by the loads,
    so ripple inside a cycle cancels.
    """
    _finite(time, vpp)
    edges = start + period * np.arange(cycles + 1)
    if edges[0] < time[0] or edges[-1] > time[-1]:
        raise FitError(f"the waveform does not cover {cycles} cycles from {start * 1e6:.3f} us")
    levels = np.interp(edges, time, vpp)
    middle = (levels[:-1] + levels[1:]) / 2
    current = capacitance * np.diff(levels) / period + leak(middle)
    return middle, current


def rail_capacitance(time, vpp, start, stop, current):
    """Capacitance on VPP from its slope while a known current leaves it, with the pump idle."""
    _finite(time, vpp)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise FitError("too few points in the discharge window")
    slope = np.polyfit(time[inside], vpp[inside], 1)[0]
    if not slope < 0:
        raise FitError("VPP does not fall while the rail is discharged")
    return current / -slope


def fit_unit(levels, currents, voc):
    """Conductance g and limit of i = g x / (1 + g x / limit), x = voc - vpp, from two or more points.

    1 / i = (1 / g) (1 / x) + 1 / limit is a line in 1 / x, fitted by least squares.
    """
    levels, currents = np.asarray(levels, dtype=float), np.asarray(currents, dtype=float)
    _finite(levels, currents)
    if len(levels) < 2 or levels.shape != currents.shape:
        raise FitError("need two or more levels, each with its current")
    headroom = voc - levels
    if np.any(headroom <= 0):
        raise FitError("VPP reached the open-circuit voltage, which leaves no current to fit")
    if np.any(currents <= 0):
        raise FitError("the pump gives no current at some level")
    basis = np.column_stack([1 / headroom, np.ones_like(headroom)])
    (resistance_slope, inverse_limit), *_ = np.linalg.lstsq(basis, 1 / currents, rcond=None)
    if not resistance_slope > 0:
        raise FitError("the current does not fall as VPP nears the open-circuit voltage")
    limit = 1 / inverse_limit if inverse_limit > 0 else np.inf
    return 1 / resistance_slope, limit


def charge_capacitance(charge, level):
    """Capacitance that takes charge from a rail at level."""
    if not charge > 0 or not level > 0:
        raise FitError(f"no charge drawn ({charge} C at {level} V)")
    return charge / level


def driver_resistance(rise_10_90, c_gate):
    """Resistance that charges the gate from 10% to 90% of VPP in rise_10_90."""
    if not rise_10_90 > 0:
        raise FitError("the gate must rise")
    return rise_10_90 / (c_gate * math.log(9))


# DETECTOR

def crossings(time, value, level, edge):
    """Times at which value crosses level going up ("rise") or down ("fall"), interpolated."""
    above = value > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, end = value[index], value[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def pwl_points(deck_text, source="vsource"):
    """(time, value) corners of a PWL source in a deck, continuation lines included."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() == source:
            text = line
            for more in lines[index + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
            break
    else:
        raise FitError(f"no source {source} in the deck")
    inside = text[text.lower().index("pwl(") + 4:text.rindex(")")]
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "m": 1e-3}
    numbers = []
    for word in inside.split():
        unit = scale.get(word[-1].lower())
        numbers.append(float(word[:-1]) * unit if unit else float(word))
    if len(numbers) % 2:
        raise FitError(f"odd number of values in the PWL of {source}")
    return np.array(numbers).reshape(-1, 2)


def flip_levels(time, vpp, vpp_ok, points, threshold):
    """Slope and VPP at each flip of vpp_ok, for rising and for falling flips.

    Every flip must lie on a ramp of the PWL, because one that comes after its ramp ended
    would not show the delay on that slope.
    """
    _finite(time, vpp, vpp_ok)
    result = {}
    for edge in ("rise", "fall"):
        flips = crossings(time, vpp_ok, threshold, edge)
        slopes, levels = [], []
        for flip in flips:
            segment = np.searchsorted(points[:, 0], flip) - 1
            if segment < 0 or segment >= len(points) - 1:
                raise FitError(f"vpp_ok {edge} at {flip * 1e6:.3f} us lies outside the stimulus")
            (t0, v0), (t1, v1) = points[segment], points[segment + 1]
            slope = (v1 - v0) / (t1 - t0)
            if slope == 0 or (slope > 0) != (edge == "rise"):
                raise FitError(f"vpp_ok {edge} at {flip * 1e6:.3f} us lies on no {edge} ramp, so its delay is longer than the ramp")
            slopes.append(slope)
            levels.append(float(np.interp(flip, time, vpp)))
        result[edge] = (np.array(slopes), np.array(levels))
    return result


def fit_detector(flips):
    rising, falling = flips["rise"], flips["fall"]
    vth_high, rise_delay, rise_area = detector.fit_threshold(*rising)
    vth_low, fall_delay, fall_area = detector.fit_threshold(*falling)
    if not vth_high > vth_low:
        raise FitError(f"thresholds without hysteresis: {vth_high:.4f} V rising, {vth_low:.4f} V falling")
    return dict(vth_high=vth_high, vth_low=vth_low, rise_delay=rise_delay, rise_area=rise_area,
                fall_delay=fall_delay, fall_area=fall_area)


# PARAMETERS

def loop_parameters(vdd, clock_hz, load, hold_levels, hold_currents, hold_voc, ramp_levels, ramp_currents, voc,
                    c_reservoir, c_gate, r_divider, r_driver, v_precharge, detector_fit, base=LoopParameters()):
    """LoopParameters from the block fits: the hold unit from its forced levels, then the 1 pF units
    from the ramp of all four units less the hold unit's share."""
    hold_conductance, hold_limit = fit_unit(hold_levels, hold_currents, hold_voc)
    parameters = base.replace(
        vdd=vdd, clock_hz=clock_hz, load=load, hold_open_ratio=hold_voc / vdd,
        hold_factor=hold_conductance / (clock_hz * base.hold_cfly),
        hold_limit_factor=hold_limit / (clock_hz * base.hold_cfly * vdd),
        open_ratio=voc / vdd, c_reservoir=c_reservoir, c_gate=c_gate, r_divider=r_divider, r_driver=r_driver,
        v_precharge=v_precharge, **detector_fit,
    )
    hold_share = np.array([parameters.pump_current(level) for level in ramp_levels])
    conductance, limit = fit_unit(ramp_levels, (np.asarray(ramp_currents) - hold_share) / 3, voc)
    return parameters.replace(boost_factor=conductance / (clock_hz * base.boost_cfly),
                              boost_limit_factor=limit / (clock_hz * base.boost_cfly * vdd))
