import math

import numpy as np
from scipy.optimize import lsq_linear

DESIGN_RATIO = 2.455 / 0.6          # VPP over the tap at the middle of the hysteresis


def flip_level(vth, slope, delay, area):
    """VPP at which vpp_ok flips on a ramp of slope V/s (negative for a falling ramp).

    The comparator integrates its overdrive past vth until it reaches area (V s) and then flips
    after delay, so the ramp travels slope * delay + sqrt(2 area |slope|) past the threshold.
    """
    travel = abs(slope) * delay + math.sqrt(2 * area * abs(slope))
    return vth + math.copysign(travel, slope)


def loop_delay(slope, delay, area):
    """Threshold crossing to vpp_ok flip on a ramp of slope V/s."""
    return delay + math.sqrt(2 * area / abs(slope))


def fit_threshold(slopes, levels):
    """vth, delay and area from the flip levels of ramps of several slopes, all rising or all falling.

    levels = vth + sign (delay |s| + k sqrt|s|) with k = sqrt(2 area) is linear in vth, delay and k,
    which are solved by least squares with delay and k kept at 0 or above.
    """
    slopes = np.asarray(slopes, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if slopes.shape != levels.shape or len(slopes) < 3:
        raise ValueError("need at least three ramps, one flip level each")
    if not np.all(np.isfinite(levels)) or not np.all(np.isfinite(slopes)):
        raise ValueError("flip levels and slopes must be numbers")
    sign = np.sign(slopes)
    if not (np.all(sign > 0) or np.all(sign < 0)):
        raise ValueError("ramps must all rise or all fall")
    speed = np.abs(slopes)
    design = np.column_stack([np.ones_like(speed), sign * speed, sign * np.sqrt(speed)])
    result = lsq_linear(design, levels, bounds=([-np.inf, 0, 0], [np.inf, np.inf, np.inf]))
    vth, delay, k = result.x
    return vth, delay, k * k / 2


def hysteresis(vth_high, vth_low):
    return vth_high - vth_low


def offset_at_tap(vth_high, vth_low, vref, ratio=DESIGN_RATIO):
    """Midpoint of the thresholds referred to the tap, against VREF. Divider ratio error is included."""
    return (vth_high + vth_low) / 2 / ratio - vref


def noise_estimate_at_vpp(latch_noise_rms, gain_squared):
    """Comparator and divider noise referred to VPP, an estimate from .noise at one operating point.

    ngspice has no periodic noise analysis and its devices are silent in a transient, so the
    integrated noise at the latch nodes is divided by the low-frequency gain from VPP to them.
    """
    if not gain_squared > 0:
        raise ValueError("the gain from VPP to the latch must be positive")
    return latch_noise_rms / math.sqrt(gain_squared)


def kt_over_c(temperature_c, capacitance):
    return math.sqrt(1.380649e-23 * (temperature_c + 273.15) / capacitance)
