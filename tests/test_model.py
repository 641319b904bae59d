import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))
import model_plots  # noqa: E402
import model_run  # noqa: E402
from model import detector, fit, hold, pump  # noqa: E402
from model.loop import DESIGN, RANGES, Loop, LoopParameters  # noqa: E402
from model.sequencer import (CONNECT, CONNECT_CYCLES, DRAIN, DRAIN_CYCLES, OFF, ON, RAMP, SETTLE,  # noqa: E402
                             Sequencer)
from model.wake import simulate_wake, wake_time  # noqa: E402

PERIOD = 50e-9
RTL = ("sequencer_top.sv", "always_on.sv", "sequencer.sv", "clock_gate.sv")


def quiet(**changes):
    """Parameters with no load, no divider current and no precharge clamp, for known answers."""
    return DESIGN.replace(**{"load": 0.0, "r_divider": 1e30, "v_precharge": -10.0, **changes})


# TRIPLER

def test_ideal_tripler_open_circuit():
    assert pump.open_circuit_voltage(1.2) == pytest.approx(3.6)
    assert pump.open_circuit_voltage(1.2, cfly=1.0, cparasitic=1.0) == pytest.approx(2.4)


def test_output_resistance_of_two_stages():
    assert pump.output_resistance(20e6, 1e-12) == pytest.approx(50e3)
    assert pump.output_resistance(40e6, 1e-12) == pytest.approx(25e3)
    assert pump.output_resistance(20e6, 0.5e-12, factor=0.5) == pytest.approx(200e3)


def test_input_current_of_a_tripler():
    assert pump.input_current(1e-6) == pytest.approx(3e-6)
    assert pump.input_current(1e-6, switching=0.5e-6) == pytest.approx(3.5e-6)
    assert pump.output_current(2.5, 3.5, 100e3) == pytest.approx(10e-6)
    assert pump.output_current(3.5, 2.5, 100e3) == pytest.approx(-10e-6)


def test_ideal_and_limited_unit_currents():
    assert pump.ideal_current(2.6, 3.6, 20e6, 1e-12) == pytest.approx(20e-6)
    assert pump.ideal_current(2.6, 3.6, 20e6, 0.5e-12) == pytest.approx(10e-6)
    assert pump.limited_current(2.0, 3.0, 10e-6, 10e-6) == pytest.approx(5e-6)
    assert pump.limited_current(4.0, 3.0, 10e-6, 10e-6) == pytest.approx(-5e-6)
    assert pump.limited_current(2.0, 3.0, 10e-6, 1e9) == pytest.approx(10e-6)


def test_unit_current_is_conductance_in_series_with_limit():
    parameters = DESIGN.replace(vdd=1.0, hold_open_ratio=3.0, hold_factor=1.0, hold_limit_factor=1.0)
    conductance = 20e6 * 0.5e-12                 # 10 uS
    limit = 20e6 * 0.5e-12 * 1.0                 # 10 uA
    drive = conductance * (3.0 - 2.0)            # 10 uA before the limit
    assert parameters.pump_current(2.0) == pytest.approx(drive / (1 + drive / limit))
    assert parameters.pump_current(3.0) == pytest.approx(0.0)
    assert parameters.pump_current(3.5) < 0
    assert parameters.pump_current(2.0, boost=True) > 3 * parameters.pump_current(2.0)


def test_pump_conductance_is_the_slope():
    for vpp in (1.0, 2.45, 2.9):
        step = 1e-6
        slope = (DESIGN.pump_current(vpp - step, True, True) - DESIGN.pump_current(vpp + step, True, True)) / (2 * step)
        assert DESIGN.pump_conductance(vpp, True, True) == pytest.approx(slope, rel=1e-4)


# LOOP

def run(loop, duration, step=PERIOD, **outputs):
    levels = dict(bias_en=False, div_en=False, pump_en=False, boost=False, assist=False, gate_en=False)
    levels.update(outputs)
    for _ in range(int(round(duration / step))):
        loop.step(step, **levels)
    return loop


def test_hold_unit_charges_rail_as_rc():
    # A huge limit leaves the hold unit a pure conductance, so VPP is an RC charge to its open voltage.
    parameters = quiet(hold_limit_factor=1e9)
    conductance = parameters.hold_factor * parameters.clock_hz * parameters.hold_cfly
    tau = parameters.c_reservoir / conductance
    voc = parameters.hold_open_ratio * parameters.vdd
    loop = run(Loop(parameters, vpp=1.0), 2e-6 + PERIOD, pump_en=True)
    # the clock gate samples pump_en at the first edge, so pumping starts one period late
    expected = voc - (voc - 1.0) * math.exp(-2e-6 / tau)
    assert loop.vpp == pytest.approx(expected, abs=2e-3)
    assert loop.pumping


def test_gate_charge_share_with_driver_rc():
    parameters = quiet(r_driver=1e3)
    loop = Loop(parameters, vpp=2.5)
    c_series = parameters.c_reservoir * parameters.c_gate / (parameters.c_reservoir + parameters.c_gate)
    final = 2.5 * parameters.c_reservoir / (parameters.c_reservoir + parameters.c_gate)
    tau = parameters.r_driver * c_series
    run(loop, tau, step=tau / 20, gate_en=True)
    assert loop.gate == pytest.approx(final * (1 - math.exp(-1)), rel=1e-3)
    assert loop.vpp == pytest.approx(2.5 - (2.5 - final) * (1 - math.exp(-1)), rel=1e-3)
    run(loop, 20 * tau, step=tau / 20, gate_en=False)
    assert loop.gate == pytest.approx(0.0, abs=1e-6)


def test_load_discharges_rail_linearly():
    parameters = quiet(load=1e-6)
    loop = run(Loop(parameters, vpp=2.5), 10e-6)
    assert loop.vpp == pytest.approx(2.5 - 1e-6 * 10e-6 / parameters.c_reservoir, rel=1e-6)


def test_rising_flip_follows_delay_and_area():
    # A negative load is a source, so VPP ramps up at a known slope through vth_high.
    slope = 0.2e6
    parameters = quiet(load=-slope * DESIGN.c_reservoir, rise_delay=100e-9, rise_area=4e-9)
    loop = Loop(parameters, vpp=2.3)
    step = 1e-9
    while not loop.step(step, True, True, False, False, False, False):
        assert loop.time < 5e-6
    crossing = (parameters.vth_high - 2.3) / slope
    expected = crossing + parameters.loop_delay(slope, rising=True)
    assert loop.time == pytest.approx(expected, abs=3e-9)
    assert parameters.loop_delay(slope) == pytest.approx(100e-9 + 200e-9)


def test_falling_flip_uses_falling_threshold():
    slope = 0.1e6
    parameters = quiet(load=slope * DESIGN.c_reservoir, fall_delay=300e-9, fall_area=1e-9, rise_delay=0.0, rise_area=0.0)
    loop = Loop(parameters, vpp=2.6)
    loop.step(1e-9, True, True, False, False, False, False)
    assert loop.vpp_ok
    while loop.step(1e-9, True, True, False, False, False, False):
        assert loop.time < 5e-6
    expected = (2.6 - parameters.vth_low) / slope + parameters.loop_delay(-slope, rising=False)
    assert loop.time == pytest.approx(expected, abs=3e-9)


def test_vpp_ok_low_without_bias_or_divider():
    loop = Loop(quiet(), vpp=2.6)
    assert loop.step(1e-6, True, True, False, False, False, False)
    assert not loop.step(PERIOD, False, True, False, False, False, False)
    assert not loop.step(PERIOD, True, False, False, False, False, False)


def test_pump_stops_at_the_edge_after_vpp_ok():
    loop = Loop(quiet(rise_delay=0.0, rise_area=0.0), vpp=2.6)
    loop.step(PERIOD, True, True, True, False, False, False)
    assert loop.vpp_ok and not loop.pumping


def test_loop_rejects_bad_input():
    with pytest.raises(ValueError):
        Loop().step(-1e-9, True, True, True, True, True, True)
    with pytest.raises(ValueError):
        Loop().step(float("nan"), True, True, True, True, True, True)
    with pytest.raises(TypeError):
        Loop({"vth_high": 2.5})


def test_ranges_name_parameters_and_hold_the_design():
    for name, (low, high) in RANGES.items():
        assert low < high
        assert low <= getattr(DESIGN, name) <= high
        assert getattr(DESIGN.extreme(name, "low"), name) == low
    assert RANGES["vth_high"][0] > RANGES["vth_low"][1]


# DETECTOR

def test_flip_level_on_both_edges():
    assert detector.flip_level(2.48, 1e6, 50e-9, 2e-9) == pytest.approx(2.48 + 0.05 + math.sqrt(4e-3))
    assert detector.flip_level(2.42, -1e6, 50e-9, 2e-9) == pytest.approx(2.42 - 0.05 - math.sqrt(4e-3))


def test_threshold_fit_recovers_known_comparator():
    for sign, vth in ((1, 2.485), (-1, 2.425)):
        slopes = sign * np.array([1e4, 1e5, 3e5, 1e6])
        levels = [detector.flip_level(vth, slope, 80e-9, 3e-9) for slope in slopes]
        assert detector.fit_threshold(slopes, levels) == pytest.approx((vth, 80e-9, 3e-9), rel=1e-4)


def test_threshold_fit_rejects_bad_ramps():
    with pytest.raises(ValueError):
        detector.fit_threshold([1e4, 1e5], [2.48, 2.49])
    with pytest.raises(ValueError):
        detector.fit_threshold([1e4, -1e5, 1e6], [2.48, 2.49, 2.5])
    with pytest.raises(ValueError):
        detector.fit_threshold([1e4, 1e5, 1e6], [2.48, float("nan"), 2.5])


def test_offset_and_hysteresis():
    assert detector.hysteresis(2.485, 2.425) == pytest.approx(0.06)
    assert detector.offset_at_tap(2.485, 2.425, 0.6) == pytest.approx(0.0, abs=1e-12)
    assert detector.offset_at_tap(2.485 + 0.0409, 2.425 + 0.0409, 0.6) == pytest.approx(0.0409 / detector.DESIGN_RATIO)


def test_noise_estimate_refers_latch_noise_to_vpp():
    assert detector.noise_estimate_at_vpp(2e-3, 4.0) == pytest.approx(1e-3)
    with pytest.raises(ValueError):
        detector.noise_estimate_at_vpp(2e-3, 0.0)
    assert detector.kt_over_c(27, 10e-12) == pytest.approx(20.35e-6, rel=1e-3)


# FITS

def test_unit_fit_recovers_conductance_and_limit():
    parameters = DESIGN.replace(vdd=1.2, hold_open_ratio=3.0)
    voc = 3.6
    levels = np.array([2.3, 2.6])
    currents = [parameters.pump_current(level) for level in levels]
    conductance, limit = fit.fit_unit(levels, currents, voc)
    assert conductance == pytest.approx(parameters.hold_factor * 20e6 * 0.5e-12, rel=1e-6)
    assert limit == pytest.approx(parameters.hold_limit_factor * 20e6 * 0.5e-12 * 1.2, rel=1e-6)


def test_unit_fit_rejects_bad_points():
    with pytest.raises(fit.FitError):
        fit.fit_unit([2.3, 3.7], [10e-6, 1e-6], 3.6)
    with pytest.raises(fit.FitError):
        fit.fit_unit([2.3, 2.6], [10e-6, float("nan")], 3.6)
    with pytest.raises(fit.FitError):
        fit.fit_unit([2.3, 2.6], [8e-6, 10e-6], 3.6)
    with pytest.raises(fit.FitError):
        fit.fit_unit([2.3], [10e-6], 3.6)


def test_cycle_currents_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    vpp = 1.0 + 0.5e6 * time
    levels, currents = fit.cycle_currents(time, vpp, 100e-9, 10, PERIOD, 60e-12, lambda level: 1e-6 + 0 * level)
    assert currents == pytest.approx(60e-12 * 0.5e6 + 1e-6)
    assert levels[0] == pytest.approx(1.0 + 0.5e6 * 125e-9)
    with pytest.raises(fit.FitError):
        fit.cycle_currents(time, vpp, 100e-9, 40, PERIOD, 60e-12, lambda level: 0 * level)


def test_rail_capacitance_from_discharge():
    time = np.linspace(0, 1e-6, 101)
    assert fit.rail_capacitance(time, 2.5 - 0.8e6 * time, 0, 1e-6, 50e-6) == pytest.approx(62.5e-12)
    with pytest.raises(fit.FitError):
        fit.rail_capacitance(time, 2.0 + 0.8e6 * time, 0, 1e-6, 50e-6)


def test_gate_capacitance_from_its_charge():
    assert fit.charge_capacitance(24.5e-12, 2.45) == pytest.approx(10e-12)
    with pytest.raises(fit.FitError):
        fit.charge_capacitance(-24.5e-12, 2.45)
    with pytest.raises(fit.FitError):
        fit.charge_capacitance(float("nan"), 2.45)


def test_driver_resistance():
    assert fit.driver_resistance(10e-12 * 1e3 * math.log(9), 10e-12) == pytest.approx(1e3)
    with pytest.raises(fit.FitError):
        fit.driver_resistance(-1e-9, 10e-12)


def test_pwl_points_with_continuation():
    deck = "* title\nvsource a 0 pwl(0 0 1u 2.5\n+ 2u 2.5 3.5u 1)\nrsource a b 1\n"
    assert fit.pwl_points(deck).ravel() == pytest.approx([0, 0, 1e-6, 2.5, 2e-6, 2.5, 3.5e-6, 1.0])
    with pytest.raises(fit.FitError):
        fit.pwl_points("* title\nvsource a 0 pwl(0 0 1u)\n")
    with pytest.raises(fit.FitError):
        fit.pwl_points("* title\nvother a 0 pwl(0 0 1u 1)\n")
    with pytest.raises(ValueError):
        fit.pwl_points("* title\nvsource a 0 pwl(0 0 1x 1)\n")


def test_flip_levels_on_ramps_and_late_flip():
    points = np.array([[0, 2.3], [1e-6, 2.3], [2e-6, 2.6], [3e-6, 2.6], [4e-6, 2.3], [5e-6, 2.3]])
    time = np.linspace(0, 5e-6, 5001)
    vpp = np.interp(time, points[:, 0], points[:, 1])
    vpp_ok = np.where((time > 1.7e-6) & (time < 3.6e-6), 1.2, 0.0)
    flips = fit.flip_levels(time, vpp, vpp_ok, points, 0.6)
    assert flips["rise"][0] == pytest.approx([0.3e6])
    assert flips["rise"][1] == pytest.approx([2.51], abs=1e-3)
    assert flips["fall"][0] == pytest.approx([-0.3e6])
    assert flips["fall"][1] == pytest.approx([2.42], abs=1e-3)
    late = np.where((time > 1.7e-6) & (time < 4.5e-6), 1.2, 0.0)
    with pytest.raises(fit.FitError):
        fit.flip_levels(time, vpp, late, points, 0.6)


# HOLD

def hold_parameters(**changes):
    """A hold unit with no current limit and no divider, 70 pF on VPP, and comparator delays without area."""
    return DESIGN.replace(**{"load": 1e-6, "r_divider": 1e30, "hold_limit_factor": 1e9, "c_reservoir": 60e-12,
                             "c_gate": 10e-12, "rise_delay": 100e-9, "rise_area": 0.0, "fall_delay": 200e-9,
                             "fall_area": 0.0, **changes})


def test_hold_slopes_and_ripple_known_answer():
    parameters = hold_parameters()
    # 18 uS from 3.456 V gives 17.478 uA at 2.485 V, 16.478 uA net into 70 pF
    rise, fall = hold.hold_slopes(parameters, 2.485)
    assert rise == pytest.approx(16.478e-6 / 70e-12, rel=1e-4)
    assert fall == pytest.approx(-1e-6 / 70e-12)
    # each end overshoots by its slope times the comparator delay and one clock period
    highest, lowest = hold.ripple(parameters)
    assert highest == pytest.approx(2.485 + 16.478e-6 / 70e-12 * 150e-9, abs=1e-5)
    assert lowest == pytest.approx(2.425 - 1e-6 / 70e-12 * 250e-9, abs=1e-6)
    noisy_high, noisy_low = hold.ripple(parameters, noise_rms=1e-3)
    assert noisy_high == pytest.approx(highest + 3e-3) and noisy_low == pytest.approx(lowest - 3e-3)


def test_hold_duty_and_current():
    parameters = hold_parameters()
    highest, lowest = hold.ripple(parameters)
    rise, fall = hold.hold_slopes(parameters, (highest + lowest) / 2)
    duty = hold.duty(parameters)
    assert duty == pytest.approx(-fall / (rise - fall))
    assert 0.05 < duty < 0.07
    # a tripler takes three times its output from VDD, and its drivers switch only in bursts
    current = hold.hold_current(parameters, comparator=0.4e-6, idle=0.3e-6, switching=10e-6)
    assert current == pytest.approx(0.4e-6 + 0.3e-6 + 3e-6 + duty * 10e-6)


def test_hold_model_stays_inside_its_window():
    parameters = DESIGN.replace(load=1e-6)
    highest, lowest = hold.ripple(parameters)
    _, levels, flags = hold.simulate_hold(parameters, 1500)
    assert flags.any() and not flags.all()
    assert lowest - 1e-3 <= levels[500:].min() < parameters.vth_low
    assert parameters.vth_high < levels.max() <= highest + 1e-3


def test_hold_unit_too_weak_for_its_load():
    with pytest.raises(ValueError):
        hold.ripple(hold_parameters(load=30e-6))


# PLOT INPUTS

def test_spice_numbers_and_deck_params():
    assert model_plots.spice_number("2.5u") == pytest.approx(2.5e-6)
    assert model_plots.spice_number("10meg") == pytest.approx(1e7)
    assert model_plots.spice_number("50n") == pytest.approx(5e-8)
    with pytest.raises(model_plots.PlotError):
        model_plots.spice_number("5x")
    deck = ".param vdd=1.2 iload=100n\n.param tclk=50n tstop={iload < 0.5u ? 80u : 34u}\n.param iload=1u\n"
    assert model_plots.deck_params(deck, ["iload", "tclk", "vdd"]) == pytest.approx(
        {"iload": 1e-6, "tclk": 5e-8, "vdd": 1.2})
    with pytest.raises(model_plots.PlotError):
        model_plots.deck_params(deck, ["trelease"])


def test_model_record_must_be_there_and_whole(tmp_path):
    with pytest.raises(model_plots.PlotError):
        model_plots.load_record(tmp_path / "model.json")
    (tmp_path / "model.json").write_text('{"figures": {}}')
    with pytest.raises(model_plots.PlotError):
        model_plots.load_record(tmp_path / "model.json")
    (tmp_path / "model.json").write_text('{"parameters": {"vdd": 1.2, "no_such": 1}, "figures": {}}')
    with pytest.raises(model_plots.PlotError):
        model_plots.load_record(tmp_path / "model.json")


# SEQUENCER AND WAKE

def clock_until(sequencer, cycles, pd, vpp_ok, rst_n=True):
    for _ in range(cycles):
        sequencer.clock(pd, vpp_ok, rst_n)


def awake():
    """A sequencer out of reset with PD low, its rail up and its logic just out of reset."""
    sequencer = Sequencer()
    clock_until(sequencer, 2, False, False)
    assert sequencer.pg and not sequencer.sleep and sequencer.state == OFF
    return sequencer


def test_sequencer_timing_and_timeout():
    sequencer = awake()
    clock_until(sequencer, 3, False, False)
    assert sequencer.state == SETTLE and sequencer.outputs.bias_en and not sequencer.outputs.div_en
    clock_until(sequencer, 8, False, False)
    assert sequencer.outputs.div_en and not sequencer.outputs.pump_en
    clock_until(sequencer, 8, False, False)
    assert sequencer.state == RAMP and sequencer.outputs.boost and sequencer.outputs.assist
    clock_until(sequencer, 256, False, False)
    assert sequencer.outputs.timeout and not sequencer.outputs.pump_en


def test_sequencer_reaches_on_after_connect():
    sequencer = awake()
    clock_until(sequencer, 19, False, False)
    clock_until(sequencer, 3, False, True)
    assert sequencer.state == CONNECT and sequencer.outputs.gate_en and sequencer.outputs.assist
    clock_until(sequencer, CONNECT_CYCLES - 1, False, True)
    assert sequencer.state == CONNECT
    clock_until(sequencer, 1, False, True)
    assert sequencer.state == ON and sequencer.outputs.ready and not sequencer.outputs.assist


def test_sleep_after_reset_with_pd_high():
    # The logic held in reset rests in OFF, so sleep sets before any edge, and no edge passes.
    sequencer = Sequencer()
    sequencer.settle(True, False)
    assert not sequencer.sleep
    sequencer.settle(True, True)
    assert sequencer.sleep and not sequencer.pg
    assert not sequencer.gate_enable(True)
    clock_until(sequencer, 2, True, False)
    assert sequencer.sleep and not sequencer.pg_first and not sequencer.pg


def test_pd_pulse_before_power_good_sleeps_at_once():
    sequencer = Sequencer()
    clock_until(sequencer, 3, True, False)
    sequencer.clock(False, False)
    assert not sequencer.sleep and sequencer.pg_first and not sequencer.pg
    sequencer.settle(True)
    assert sequencer.sleep and not sequencer.pg_first


def test_wake_from_sleep_takes_two_more_cycles():
    sequencer = Sequencer()
    clock_until(sequencer, 5, True, False)
    edges = 0
    while sequencer.state != SETTLE:
        sequencer.clock(False, False)
        edges += 1
    assert edges == 5
    fresh = awake()
    edges = 0
    while fresh.state != SETTLE:
        fresh.clock(False, False)
        edges += 1
    assert edges == 3


def test_sleep_on_the_edge_that_ends_drain():
    sequencer = awake()
    clock_until(sequencer, 19, False, False)
    clock_until(sequencer, 3, True, False)
    assert sequencer.state == DRAIN and not sequencer.sleep
    clock_until(sequencer, DRAIN_CYCLES - 1, True, False)
    assert sequencer.state == DRAIN
    clock_until(sequencer, 1, True, False)
    assert sequencer.sleep and not any(vars(sequencer.outputs).values())


def test_sleep_on_the_edge_that_clears_timeout():
    sequencer = awake()
    clock_until(sequencer, 300, False, False)
    assert sequencer.outputs.timeout and sequencer.state == OFF and not sequencer.gate_enable(False)
    clock_until(sequencer, 2, True, False)
    assert sequencer.outputs.timeout and not sequencer.sleep
    clock_until(sequencer, 1, True, False)
    assert sequencer.sleep and not sequencer.registers.timeout


@pytest.mark.parametrize("width, wakes", [(1, False), (2, False), (3, True)])
def test_pd_pulse_while_the_rail_starts(width, wakes):
    # The logic first samples PD on the third edge after PD falls, so a pulse over it starts a wake.
    sequencer = Sequencer()
    clock_until(sequencer, 5, True, False)
    clock_until(sequencer, width, False, False)
    started = False
    for _ in range(30):
        started |= sequencer.outputs.bias_en
        sequencer.clock(True, False)
    assert started == wakes
    assert sequencer.sleep and sequencer.state == OFF


def test_reset_clears_sleep_and_holds_the_outputs_off():
    sequencer = Sequencer()
    clock_until(sequencer, 5, True, False)
    sequencer.reset()
    assert not sequencer.sleep and not sequencer.pg
    clock_until(sequencer, 3, True, False, rst_n=False)
    assert not sequencer.pg and not any(vars(sequencer.outputs).values())


def segments(generator, cycles, shortest, longest, high_share):
    """Random levels held for random runs of cycles."""
    levels = []
    while len(levels) < cycles:
        levels += [int(generator.random() < high_share)] * int(generator.integers(shortest, longest + 1))
    return levels[:cycles]


def test_sequencer_model_matches_rtl_cycle_for_cycle(tmp_path):
    # Long PD runs let wakes reach ON, short ones hit the clock gate, the synchronisers and the
    # rail's start from sleep, and vpp_ok toggles in runs of 1 to 40 cycles.
    generator = np.random.default_rng(7)
    cycles = 30000
    pd = []
    while len(pd) < cycles:
        long = generator.random() < 0.5
        pd += [0] * int(generator.integers(150, 700) if long else generator.integers(1, 6))
        pd += [1] * int(generator.integers(1, 60))
    pd = pd[:cycles]
    vpp_ok = segments(generator, cycles, 1, 40, 0.6)
    reset = [0, 0] + [int(generator.random() > 0.003) for _ in range(cycles - 2)]
    stimulus = tmp_path / "stimulus.txt"
    stimulus.write_text("".join(f"{r} {p} {o}\n" for r, p, o in zip(reset, pd, vpp_ok)))

    image = tmp_path / "lockstep.vvp"
    sources = [ROOT / "tests/cases/sequencer_lockstep.sv", *(ROOT / "rtl" / name for name in RTL)]
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_lockstep", "-o", image, *sources], check=True)
    lines = subprocess.run(["vvp", "-n", image, f"+stimulus={stimulus}"], check=True, capture_output=True,
                           text=True).stdout.split("\n")
    lines = [line for line in lines if line and line[0].isdigit()]
    assert len(lines) == cycles

    sequencer = Sequencer()
    names = ("bias_en", "div_en", "pump_en", "boost", "assist", "gate_en", "ready", "timeout")
    visited = set()
    pulses = set()
    resets = set()
    low_run, low_from_sleep = 0, False
    for cycle, (r, p, o, line) in enumerate(zip(reset, pd, vpp_ok, lines)):
        if not p and not low_run:
            low_from_sleep = sequencer.sleep
        if not r:
            resets.add("sleep" if sequencer.sleep else "rail start" if not sequencer.pg else "logic")
        sequencer.clock(bool(p), bool(o), bool(r))
        state, flags, always_on = line.split()
        model = "".join(str(int(getattr(sequencer.outputs, name))) for name in names)
        model_always_on = f"{int(sequencer.sleep)}{int(sequencer.pg)}"
        assert (int(state), flags, always_on) == (sequencer.state, model, model_always_on), f"cycle {cycle}"
        visited.add((sequencer.state, sequencer.outputs.timeout, sequencer.sleep))
        if p and low_run and low_from_sleep and r:
            pulses.add(low_run)
        low_run = 0 if p else low_run + 1
    assert {(state, False, False) for state in range(6)} <= visited and (DRAIN, True, False) in visited
    assert (OFF, False, True) in visited
    assert {1, 2, 3} <= pulses
    assert {"sleep", "rail start", "logic"} <= resets


def test_model_wake_follows_the_sequencer():
    time, waves = simulate_wake(DESIGN)
    took = wake_time(time, waves)
    assert 1.5e-6 < took < 6e-6
    connect = time[np.flatnonzero(np.diff(waves["gate_en"]) > 0)[0] + 1]
    assert connect - 1e-6 < took < connect - 1e-6 + 0.5e-6
    assert 2.4 < waves["gate"][-1] < 2.6


def test_model_wake_starts_from_sleep():
    # PD falls on the edge at 1 us: header and pg take two edges, the PD synchroniser two more,
    # and SETTLE starts on the fifth.
    time, waves = simulate_wake(DESIGN)
    assert waves["sleep"][(time > 0.5e-6) & (time < 1e-6)].all()
    assert not waves["sleep"][time > 1e-6].any()
    first = time[np.flatnonzero(waves["bias_en"])[0]]
    assert first == pytest.approx(1e-6 + 4 * PERIOD + PERIOD / 10)


def test_slower_pump_wakes_later():
    fast = wake_time(*simulate_wake(DESIGN.extreme("boost_factor", "high")))
    slow = wake_time(*simulate_wake(DESIGN.extreme("boost_factor", "low")))
    assert slow > fast


def test_wake_time_needs_a_gate_edge():
    time = np.linspace(0, 14e-6, 100)
    with pytest.raises(ValueError):
        wake_time(time, {"gate": np.zeros_like(time)})


# RUNNER

def test_wake_error_in_both_orders():
    assert model_run.wake_error_pct(3.3, 3.0) == pytest.approx(10.0)
    assert model_run.wake_error_pct(2.7, 3.0) == pytest.approx(10.0)
    assert model_run.wake_error_pct(3.0, 2.7) == pytest.approx(100 * 0.3 / 2.7)
    with pytest.raises(model_run.RunError):
        model_run.wake_error_pct(3.0, 0.0)


def test_logged_value_must_be_there_and_a_number():
    text = "latch_noise_v = 0.00208884\ngain = nan?\n"
    assert model_run.logged(text, "latch_noise_v") == pytest.approx(0.00208884)
    with pytest.raises(model_run.RunError):
        model_run.logged(text, "tap_noise_v")
    with pytest.raises(model_run.RunError):
        model_run.logged(text, "gain")
