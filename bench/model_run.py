import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import numpy as np  # noqa: E402

import measure  # noqa: E402
from decks import RunError, logged, simulate  # noqa: E402
from model import detector, fit, pump  # noqa: E402
from model.loop import LoopParameters  # noqa: E402
from model.wake import simulate_wake, wake_time  # noqa: E402


def flats(points, shortest=0.5e-6):
    """(start, stop, level) of every flat part of a PWL lasting at least shortest."""
    return [(t0, t1, v0) for (t0, v0), (t1, v1) in zip(points[:-1], points[1:]) if v0 == v1 and t1 - t0 >= shortest]


# BLOCK FITS

CLOCK_HZ = 20e6
LOAD = 1e-6                              # VPP sink of the wake bench
GATE_LEVEL = 2.45                        # VPP of the gate deck
C_TAP = 9.8e-12                          # tap to ground through both speed-up capacitors
HOLD_LEVEL = 2.45                        # VPP between the thresholds
RAIL = dict(tclock=1e-6, nramp=36, isink=50e-6, tsink=300e-9)
WAKE_STOP = 12e-6                        # GATE is in hold by then at every corner


def fit_detector(environment, figures):
    vdd = float(environment["SIGNOFF_VDD"])
    folder, _, seconds = simulate("detector", "bench/model_detector.sp", environment)
    time, waves = measure.read_waveforms(folder / "detector.txt", ["vpp", "vpp_ok", "i(vvdd)", "i(vsource)"])
    points = fit.pwl_points((ROOT / "bench/model_detector.sp").read_text())
    result = fit.fit_detector(fit.flip_levels(time, waves["vpp"], waves["vpp_ok"], points, vdd / 2))

    # DIVIDER AND COMPARATOR CURRENT
    # The first flat above the thresholds and the one before it, each judged in its second half.
    windows = flats(points)
    high = next(window for window in windows if window[2] > result["vth_high"] + 0.03)
    low = [window for window in windows if window[1] <= high[0] and window[2] > 1][-1]
    supply, divider = [], None
    for start, stop, level in (low, high):
        middle = (start + stop) / 2
        supply.append(-measure.average(time, waves["i(vvdd)"], middle, stop))
        if level == high[2]:
            divider = level / -measure.average(time, waves["i(vsource)"], middle, stop)
    figures["detector_cpu_s"] = seconds
    return result, divider, max(supply)


def fit_noise(environment, figures):
    folder, text, seconds = simulate("noise", "bench/model_noise.sp", environment)
    latch = logged(text, "latch_noise_v")
    gain_squared = logged(text, "latch_gain_squared")
    tap = logged(text, "tap_noise_v")
    floor = detector.kt_over_c(float(environment["SIGNOFF_TEMP"]), C_TAP)
    if not tap > 0.5 * floor:
        raise RunError(f"tap noise {tap * 1e6:.2f} uV is below half of kT/C ({floor * 1e6:.2f} uV), so rhigh makes no noise in .noise")
    figures["detector_noise_cpu_s"] = seconds
    return detector.noise_estimate_at_vpp(latch, gain_squared), tap / floor


def fit_gate(environment, figures):
    """Driver resistance and the capacitance that GATE takes from VPP, driver and shifter included."""
    _, text, seconds = simulate("gate", "bench/model_gate.sp", environment)
    rise = logged(text, "gate_90") - logged(text, "gate_10")
    c_gate = fit.charge_capacitance(-logged(text, "gate_charge"), GATE_LEVEL)
    figures["gate_cpu_s"] = seconds
    return fit.driver_resistance(rise, c_gate), c_gate


def fit_hold(environment, figures):
    """Levels, currents and open-circuit voltage of the hold unit, and its supply current at the lower level."""
    _, text, seconds = simulate("hold", "bench/model_hold.sp", environment)
    levels = [logged(text, "vpp_low_v"), logged(text, "vpp_high_v")]
    currents = [logged(text, "pump_low_a"), logged(text, "pump_high_a")]
    supply = -logged(text, "supply_low_a")
    figures["hold_cpu_s"] = seconds
    figures["hold_switching_ua"] = (supply - pump.input_current(currents[0])) * 1e6
    figures["pump_idle_ua"] = -logged(text, "idle_a") * 1e6
    return dict(hold_levels=levels, hold_currents=currents, hold_voc=logged(text, "vopen_v"))


def fit_rail(environment, r_divider, figures):
    period = 1 / CLOCK_HZ
    params = {name: f"{value:g}" for name, value in RAIL.items()}
    folder, _, seconds = simulate("rail", "bench/model_rail.sp", environment, params)
    time, waves = measure.read_waveforms(folder / "rail.txt", ["vpp"])
    tclock, nramp = RAIL["tclock"], RAIL["nramp"]

    def leak(level):
        return LOAD + level / r_divider

    # PRECHARGE
    v_precharge = float(np.interp(tclock, time, waves["vpp"]))

    # CAPACITANCE, PUMP IDLE
    sink = tclock + nramp * period + 100e-9
    window = (sink + 50e-9, sink + RAIL["tsink"] - 20e-9)
    level = measure.average(time, waves["vpp"], *window)
    c_reservoir = fit.rail_capacitance(time, waves["vpp"], *window, RAIL["isink"] + leak(level))

    # ALL UNITS FROM THE PRECHARGE LEVEL
    # Cycles are cut a quarter period after the clock edges, away from the phase edges. The first
    # two and the last, and the levels where the precharge devices still conduct, are left out.
    start = tclock + 2.25 * period
    levels, currents = fit.cycle_currents(time, waves["vpp"], start, nramp - 3, period, c_reservoir, leak)
    keep = levels > 1.0

    figures["rail_cpu_s"] = seconds
    return dict(v_precharge=v_precharge, c_reservoir=c_reservoir,
                ramp_levels=levels[keep], ramp_currents=currents[keep])


# WHOLE-CIRCUIT WAKE

def wake_error_pct(model, transistors):
    """Magnitude of the model's wake time error against the transistors, in percent."""
    if not transistors > 0 or not model > 0:
        raise RunError(f"wake times must be positive: model {model}, transistors {transistors}")
    return abs(model - transistors) / transistors * 100


def transistor_wake(environment, figures):
    """The wake bench's deck, stopped at WAKE_STOP, with GATE's final value taken there as on the model."""
    vdd = float(environment["SIGNOFF_VDD"])
    folder, _, seconds = simulate("wake", "bench/wake.sp", environment, {"tstop": f"{WAKE_STOP:g}"})
    time, waves = measure.read_waveforms(folder / "wake.txt", ["pd", "gate", "vpp"])
    figures["wake_cpu_s"] = seconds
    release = measure.next_edge(time, waves["pd"], vdd / 2, "fall", time[0], "PD release")
    final = waves["gate"][-1]
    gate_up = measure.next_edge(time, waves["gate"], 0.9 * final, "rise", release, "GATE at 90% of final")
    return {"wake_time_us": (gate_up - release) * 1e6, "gate_final_v": final, "vpp_peak_v": waves["vpp"][time >= release].max()}


def model_figures(environment):
    """Fits the model at the corner, runs its wake and the transistors' wake, and returns the figures."""
    figures = {}
    vdd = float(environment["SIGNOFF_VDD"])
    detector_fit, r_divider, comparator_current = fit_detector(environment, figures)
    noise_estimate, tap_noise_ratio = fit_noise(environment, figures)
    r_driver, c_gate = fit_gate(environment, figures)
    hold = fit_hold(environment, figures)
    rail = fit_rail(environment, r_divider, figures)

    # The 1 pF units take the open-circuit voltage of the 0.5 pF copy, since their switches and
    # parasitics scale with the flying capacitance.
    parameters = fit.loop_parameters(vdd=vdd, clock_hz=CLOCK_HZ, load=LOAD, r_divider=r_divider, r_driver=r_driver,
                                     c_gate=c_gate, detector_fit=detector_fit, voc=hold["hold_voc"], **hold, **rail)

    time, waves = simulate_wake(parameters, stop=WAKE_STOP)
    model_wake = wake_time(time, waves) * 1e6
    transistors = transistor_wake(environment, figures)

    figures.update({
        "wake_error_pct": wake_error_pct(model_wake, transistors["wake_time_us"]),
        "model_wake_time_us": model_wake,
        "transistor_wake_time_us": transistors["wake_time_us"],
        "model_vpp_peak_v": waves["vpp"].max(),
        "transistor_vpp_peak_v": transistors["vpp_peak_v"],
        "model_gate_final_v": waves["gate"][-1],
        "transistor_gate_final_v": transistors["gate_final_v"],
        "hold_open_ratio": parameters.hold_open_ratio,
        "hold_factor": parameters.hold_factor,
        "hold_limit_factor": parameters.hold_limit_factor,
        "open_ratio": parameters.open_ratio,
        "boost_factor": parameters.boost_factor,
        "boost_limit_factor": parameters.boost_limit_factor,
        "c_reservoir_pf": parameters.c_reservoir * 1e12,
        "r_divider_mohm": parameters.r_divider * 1e-6,
        "r_driver_ohm": parameters.r_driver,
        "c_gate_pf": parameters.c_gate * 1e12,
        "v_precharge_v": parameters.v_precharge,
        "vth_high_v": parameters.vth_high,
        "vth_low_v": parameters.vth_low,
        "hysteresis_mv": detector.hysteresis(parameters.vth_high, parameters.vth_low) * 1e3,
        "offset_tap_mv": detector.offset_at_tap(parameters.vth_high, parameters.vth_low, 0.6) * 1e3,
        "rise_delay_ns": parameters.rise_delay * 1e9,
        "rise_area_vns": parameters.rise_area * 1e9,
        "fall_delay_ns": parameters.fall_delay * 1e9,
        "fall_area_vns": parameters.fall_area * 1e9,
        "loop_delay_ns": parameters.loop_delay(0.2e6) * 1e9,
        "comparator_ua": comparator_current * 1e6,
        "comparator_noise_estimate_uv": noise_estimate * 1e6,
        "tap_noise_over_kt_c": tap_noise_ratio,
    })
    return parameters, figures


def hold_figures(environment):
    """The hold unit's fit alone, for the short fit bench."""
    figures = {}
    hold = fit_hold(environment, figures)
    vdd = float(environment["SIGNOFF_VDD"])
    conductance, limit = fit.fit_unit(hold["hold_levels"], hold["hold_currents"], hold["hold_voc"])
    cfly = LoopParameters.hold_cfly
    figures["hold_open_ratio"] = hold["hold_voc"] / vdd
    figures["hold_factor"] = conductance / (CLOCK_HZ * cfly)
    figures["hold_limit_factor"] = limit / (CLOCK_HZ * cfly * vdd)
    current = pump.limited_current(HOLD_LEVEL, hold["hold_voc"], conductance, limit)
    figures["hold_current_ua"] = current * 1e6
    figures["hold_current_share"] = current / pump.ideal_current(HOLD_LEVEL, hold["hold_voc"], CLOCK_HZ, cfly)
    return figures


def main():
    parser = argparse.ArgumentParser(description="Model fit at one corner and its wake against the transistors")
    parser.add_argument("--hold-only", action="store_true", help="fit the hold unit alone")
    arguments = parser.parse_args()
    environment = dict(os.environ)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
               if not environment.get(name)]
    if missing:
        raise RunError(f"not set: {', '.join(missing)}")
    if arguments.hold_only:
        figures = hold_figures(environment)
    else:
        parameters, figures = model_figures(environment)
        record = {"parameters": dataclasses.asdict(parameters), "figures": figures}
        (Path(environment["SIGNOFF_DIR"]) / "model.json").write_text(json.dumps(record, indent=1, default=float))
        print("comparator_noise_estimate_uv is an estimate from .noise of the comparator with its divider")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, fit.FitError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
