import json
import os
import random

import cocotb

from harness import Harness
from model.loop import DESIGN, RANGES
from rules import ACK_CYCLES, DRAIN_CYCLES, PATTERNS, RAIL_CYCLES, SYNC_CYCLES, VPP_HIGH, WAKE_CYCLES

WAKE_LIMIT_US = 10.0                # PD release to GATE at 90% of its final value
READY_LIMIT = WAKE_CYCLES + 40      # cycles from PD release, past any TIMEOUT
HOLD_CYCLES = 100
PULSE_WIDTHS = range(1, 41)
STATES = tuple(PATTERNS)
RANDOM_SEEDS = (1, 2, 3)
RANDOM_ACTIONS = 40
SETTLE_EDGES = SYNC_CYCLES + 1                  # PD release to the edge that enters SETTLE, rail up
SLEEP_SETTLE_EDGES = RAIL_CYCLES + SETTLE_EDGES   # the same from sleep
REST_CYCLES = 20                                # cycles that must pass with the gated clock stopped


def finish(test_name, records):
    """Mark the cocotb test complete and fail it on any failed check."""
    path = os.environ.get("SEQUENCER_RECORD")
    if path:
        with open(path, "a") as file:
            file.write(json.dumps({"test": test_name, "complete": True}) + "\n")
    failed = [f"{record['case']}: {', '.join(record['failed'])}" for record in records if record["failed"]]
    assert not failed, "; ".join(failed)


# STEPS
async def wake(h, limit=READY_LIMIT):
    """PD low until READY; True if READY came."""
    h.pd(0)
    return await h.until(h.ready, limit)


async def power_down(h):
    h.pd(1)
    return await h.until_state("OFF", 4 + 8 + 4)


async def reach(h, target):
    """From ON to the first cycle of target, with PD low there except in OFF."""
    if target == "ON":
        return h.ready() or await wake(h)
    if target == "DRAIN":
        h.pd(1)
        await h.cycles(3)
        h.pd(0)
        return await h.until_state("DRAIN", 8)
    await power_down(h)
    await h.cycles(3)
    if target == "OFF":
        h.pd(0)
        await h.cycles(1)
        return h.state() == "OFF"
    if target == "RAMP":
        # Start RAMP from a discharged rail, so the boost units run in it.
        h.loop.vpp = h.loop.parameters.v_precharge
        h.loop.gate = 0.0
    h.pd(0)
    return await h.until_state(target, READY_LIMIT)


async def pulse(h, width):
    """PD high for width cycles; True if READY was low within ACK_CYCLES of PD rising."""
    h.pd(1)
    low = False
    for cycle in range(max(width, ACK_CYCLES)):
        if cycle == width:
            h.pd(0)
        await h.cycles(1)
        low |= cycle < ACK_CYCLES and not h.ready()
    h.pd(0)
    return low


async def wake_case(dut, name, parameters=DESIGN, vpp=None, noted=False):
    """A wake from sleep to READY, with the edges from PD release to SETTLE and to READY counted."""
    h = Harness(dut, name, parameters, vpp=vpp)
    await h.start()
    h.check("asleep", h.sleeping(), "no sleep after reset released with PD high")
    release, first_edge = h.loop.time, h.edges
    h.pd(0)
    settled = await h.until(lambda: h.state() == "DISCHARGE", READY_LIMIT)
    settle_edges = h.edges - first_edge
    h.check("wake_from_sleep_edges", settled and settle_edges == SLEEP_SETTLE_EDGES,
            f"SETTLE entered {settle_edges} edges after PD release from sleep, not {SLEEP_SETTLE_EDGES}")
    ready = await h.until(h.ready, READY_LIMIT)
    ready_edges = h.edges - first_edge
    h.check("ready", ready and not h.timeout(), f"no READY within {READY_LIMIT} cycles of PD release")
    ready_us = (h.loop.time - release) * 1e6
    if noted:
        h.note(f"PD release to SETTLE {settle_edges} edges, to READY {ready_edges} edges ({ready_us:.2f} us)")
    await h.cycles(HOLD_CYCLES)
    reached = h.rail_time(0.9, release)
    wake_us = None if reached is None else (reached - release) * 1e6
    h.check("wake_time", wake_us is not None and wake_us <= WAKE_LIMIT_US,
            f"GATE at 90% after {wake_us} us")
    h.check("power_down", await power_down(h), "no OFF after PD")
    await h.cycles(2)
    record = h.stop()
    dut._log.info("%s: READY %.2f us, GATE at 90%% %s us", name, ready_us,
                  "never" if wake_us is None else f"{wake_us:.2f}")
    return record


async def failed_wake_case(dut, name, parameters=DESIGN, forced_ok=None):
    """A wake that must end in TIMEOUT with READY never set, then a clean wake after PD clears it."""
    h = Harness(dut, name, parameters)
    await h.start()
    h.forced_ok = forced_ok
    h.pd(0)
    ready_seen = False
    for _ in range(READY_LIMIT):
        ready_seen |= h.ready()
        if h.timeout() and h.state() == "OFF":
            break
        await h.cycles(1)
    h.check("timeout_set", h.timeout(), f"no TIMEOUT within {READY_LIMIT} cycles")
    h.check("no_ready", not ready_seen, "READY set")
    await h.cycles(50)
    h.check("timeout_waits", h.timeout() and h.state() == "OFF", "TIMEOUT not held in OFF while PD stays low")
    h.forced_ok = None
    h.pd(1)
    await h.cycles(5)
    h.check("timeout_cleared", not h.timeout(), "TIMEOUT still set after PD")
    return h


# WAKE
@cocotb.test()
async def test_wake_design(dut):
    finish("test_wake_design", [await wake_case(dut, "wake_design", noted=True)])


@cocotb.test()
async def test_wake_ranges(dut):
    records = []
    for name in RANGES:
        for end in ("low", "high"):
            records.append(await wake_case(dut, f"wake_{name}_{end}", DESIGN.extreme(name, end)))
    weakest = DESIGN.replace(hold_factor=RANGES["hold_factor"][0], hold_limit_factor=RANGES["hold_limit_factor"][0],
                             boost_factor=RANGES["boost_factor"][0], boost_limit_factor=RANGES["boost_limit_factor"][0],
                             rise_delay=RANGES["rise_delay"][1], rise_area=RANGES["rise_area"][1],
                             fall_delay=RANGES["fall_delay"][1], fall_area=RANGES["fall_area"][1])
    strongest = DESIGN.replace(hold_factor=RANGES["hold_factor"][1], hold_limit_factor=RANGES["hold_limit_factor"][1],
                               boost_factor=RANGES["boost_factor"][1], boost_limit_factor=RANGES["boost_limit_factor"][1],
                               rise_delay=RANGES["rise_delay"][1], rise_area=RANGES["rise_area"][1])
    records.append(await wake_case(dut, "wake_weakest_pump_slowest_detector", weakest))
    records.append(await wake_case(dut, "wake_strongest_pump_slowest_rise", strongest))
    finish("test_wake_ranges", records)


@cocotb.test()
async def test_rewake_charged(dut):
    records = [await wake_case(dut, "rewake_from_charged_rail", vpp=2.6)]
    h = Harness(dut, "rewake_after_rest")
    await h.start()
    h.check("ready", await wake(h), "no READY on the first wake")
    for rest in (10, 40, 200):
        await power_down(h)
        await h.cycles(rest)
        h.check("rewake_ready", await wake(h) and not h.timeout(), f"no READY after {rest} cycles of rest")
        await h.cycles(20)
    records.append(h.stop())
    finish("test_rewake_charged", records)


# SLEEP
async def rests(h, what):
    """sleep high and no gated-clock pulse for REST_CYCLES."""
    pulses = h.gclk_total
    await h.cycles(REST_CYCLES)
    h.check("stays_asleep", h.sleeping() and h.gclk_total == pulses,
            f"{h.gclk_total - pulses} gated-clock pulses, sleep {h.sleeping()} over {REST_CYCLES} cycles {what}")


@cocotb.test()
async def test_sleep_entry(dut):
    records = []

    # AFTER DRAIN
    # Design review RB3: the edge that enters OFF is the gated clock's last, so sleep must rise on it.
    h = Harness(dut, "sleep_after_drain")
    await h.start()
    h.check("ready", await wake(h), "no READY on the first wake")
    await h.cycles(20)
    first_edge = h.edges
    h.pd(1)
    entered = await h.until(lambda: h.state() == "OFF", SYNC_CYCLES + 1 + DRAIN_CYCLES + ACK_CYCLES)
    edges = h.edges - first_edge
    h.check("sleep_with_off", entered and h.sleeping(), f"sleep {h.sleeping()} as OFF is entered")
    h.check("sleep_edge", edges == SYNC_CYCLES + 1 + DRAIN_CYCLES, f"OFF {edges} edges after PD rose in ON")
    h.note(f"PD rise in ON to OFF and sleep {edges} edges")
    await rests(h, "after DRAIN")
    h.check("ready_after_sleep", await wake(h) and not h.timeout(), "no READY after sleep")
    records.append(h.stop())

    # AFTER TIMEOUT
    h = Harness(dut, "sleep_after_timeout")
    await h.start()
    h.forced_ok = 0
    h.pd(0)
    h.check("timeout_set", await h.until(lambda: h.timeout() and h.state() == "OFF", READY_LIMIT), "no TIMEOUT")
    await h.cycles(10)
    h.check("awake_in_timeout", not h.sleeping(), "sleep with TIMEOUT set")
    h.forced_ok = None
    first_edge = h.edges
    h.pd(1)
    cleared = await h.until(lambda: not h.timeout(), 2 * ACK_CYCLES)
    edges = h.edges - first_edge
    h.check("sleep_with_clear", cleared and h.sleeping(), f"sleep {h.sleeping()} as TIMEOUT clears")
    h.check("sleep_edge", edges == SYNC_CYCLES + 1, f"TIMEOUT cleared {edges} edges after PD rose")
    h.note(f"PD rise in TIMEOUT to its clear and sleep {edges} edges")
    await rests(h, "after TIMEOUT clears")
    h.check("ready_after_sleep", await wake(h) and not h.timeout(), "no READY after sleep")
    records.append(h.stop())
    finish("test_sleep_entry", records)


@cocotb.test()
async def test_rail_start(dut):
    records = []

    # PD PULSES WHILE THE RAIL STARTS
    # The logic first samples PD on the edge after pg rises, so a pulse still low there is a wake
    # request. The wake it starts drains, and the logic sleeps again.
    for width in (1, 2, 3):
        h = Harness(dut, f"pd_pulse_{width}_in_rail_start")
        await h.start()
        h.check("asleep", h.sleeping(), "no sleep after reset released with PD high")
        h.pd(0)
        await h.cycles(width)
        h.pd(1)
        started = False
        for _ in range(SLEEP_SETTLE_EDGES + DRAIN_CYCLES + ACK_CYCLES):
            started |= h.state() != "OFF"
            await h.cycles(1)
        wakes = width > RAIL_CYCLES
        h.check("wake_started" if wakes else "no_wake", started == wakes,
                f"a {width}-cycle PD pulse {'started' if started else 'left'} a wake")
        h.check("asleep_again", h.sleeping() and h.state() == "OFF" and not h.timeout(),
                f"sleep {h.sleeping()}, state {h.state()}, TIMEOUT {h.timeout()} after a {width}-cycle PD pulse")
        await rests(h, f"after a {width}-cycle PD pulse")
        h.check("ready_after_pulse", await wake(h) and not h.timeout(), "no READY after the pulse")
        records.append(h.stop())

    # RST_N IN SLEEP
    h = Harness(dut, "reset_in_sleep")
    await h.start()
    h.check("asleep", h.sleeping(), "no sleep after reset released with PD high")
    await h.reset(3)
    await h.cycles(RAIL_CYCLES + 1)
    h.check("asleep_again", h.sleeping(), "no sleep after reset released with PD high")
    h.check("ready_after_reset", await wake(h) and not h.timeout(), "no READY after reset in sleep")
    records.append(h.stop())

    # RST_N WHILE THE RAIL STARTS
    h = Harness(dut, "reset_in_rail_start")
    await h.start()
    h.pd(0)
    await h.cycles(1)
    await h.reset(3)
    h.check("ready_after_reset", await h.until(h.ready, READY_LIMIT) and not h.timeout(),
            "no READY after reset released with PD low")
    records.append(h.stop())
    finish("test_rail_start", records)


# PD
@cocotb.test()
async def test_pd_in_every_state(dut):
    records = []
    for target in STATES:
        h = Harness(dut, f"pd_in_{target}")
        await h.start()
        h.check("ready", await wake(h), "no READY on the first wake")
        for width in PULSE_WIDTHS:
            if not h.check("reached", await reach(h, target), f"{target} not reached for a {width}-cycle PD"):
                break
            h.check("ready_falls", await pulse(h, width), f"READY high {ACK_CYCLES} cycles into a {width}-cycle PD in {target}")
            h.check("ready_after_pulse", await h.until(h.ready, READY_LIMIT) and not h.timeout(),
                    f"no READY after a {width}-cycle PD in {target}")
        records.append(h.stop())
    finish("test_pd_in_every_state", records)


# COMPARATOR FAULTS AND DEAD REFERENCE
@cocotb.test()
async def test_vpp_ok_stuck(dut):
    records = []
    for name, forced in (("vpp_ok_stuck_low", 0), ("vpp_ok_stuck_high", 1)):
        h = await failed_wake_case(dut, name, forced_ok=forced)
        h.check("ready_after_fault", await wake(h), "no READY once the comparator works again")
        records.append(h.stop())
    finish("test_vpp_ok_stuck", records)


@cocotb.test()
async def test_dead_reference(dut):
    # The thresholds follow VREF. VREF at VDD puts them above the pump's open-circuit voltage,
    # which must end in TIMEOUT with GATE low.
    scale = DESIGN.vdd / 0.6
    records = []
    h = await failed_wake_case(dut, "vref_at_vdd", DESIGN.replace(vth_high=DESIGN.vth_high * scale,
                                                                  vth_low=DESIGN.vth_low * scale))
    records.append(h.stop())

    # VREF at 0 V puts both thresholds at 0 V, so the detector trips as soon as the divider closes.
    # The sequencer cannot tell that from a re-wake with the rail charged, so READY comes with the
    # rail far under its window. The case is a listed miss in run.py.
    h = Harness(dut, "vref_zero", DESIGN.replace(vth_high=0.0, vth_low=0.0))
    await h.start()
    h.pd(0)
    peak = 0.0
    for _ in range(READY_LIMIT):
        peak = max(peak, h.loop.vpp)
        await h.cycles(1)
    h.check("pump_regulated", peak <= VPP_HIGH, f"VPP peaked at {peak:.3f} V")
    dut._log.info("vref_zero: READY %s with VPP %.3f V and GATE %.3f V", h.ready(), h.loop.vpp, h.loop.gate)
    h.check("power_down", await power_down(h), "no OFF after PD")
    records.append(h.stop())
    finish("test_dead_reference", records)


# CLOCK
@cocotb.test()
async def test_clock_stopped(dut):
    records = []

    # STOPPED IN ON BEFORE PD
    h = Harness(dut, "clock_stopped_before_pd")
    await h.start()
    h.check("ready", await wake(h), "no READY before the clock stops")
    h.stop_clock()
    await h.cycles(2)
    held = h.levels()
    h.pd(1)
    await h.cycles(40)
    h.check("outputs_hold", h.levels() == held, f"outputs moved with CLK stopped: {held} to {h.levels()}")
    h.start_clock()
    h.check("ready_falls_after_restart", await h.until(lambda: not h.ready(), ACK_CYCLES),
            f"READY high {ACK_CYCLES} cycles after CLK restarts with PD high")
    h.check("off_after_restart", await h.until_state("OFF", 4 + 8 + 4), "no OFF after CLK restarts")
    h.check("ready_after_restart", await wake(h), "no READY on the next wake")
    records.append(h.stop())

    # STOPPED IN SLEEP
    h = Harness(dut, "clock_stopped_in_sleep")
    await h.start()
    h.check("asleep", h.sleeping(), "no sleep after reset released with PD high")
    h.stop_clock()
    pulses, held = h.gclk_total, h.levels()
    await h.cycles(40)
    h.check("nothing_moves", h.levels() == held and h.sleeping() and h.gclk_total == pulses,
            f"outputs {h.levels()}, sleep {h.sleeping()}, {h.gclk_total - pulses} gated-clock pulses with CLK stopped")
    h.start_clock()
    await rests(h, "after CLK restarts")
    h.check("ready_after_restart", await wake(h) and not h.timeout(), "no READY after CLK restarts")
    records.append(h.stop())

    # PD RELEASED IN SLEEP WITH CLK STOPPED
    h = Harness(dut, "clock_stopped_pd_released_in_sleep")
    await h.start()
    h.stop_clock()
    pulses, held = h.gclk_total, h.levels()
    h.pd(0)
    await h.cycles(40)
    h.check("nothing_moves", h.levels() == held and not h.sleeping() and h.gclk_total == pulses,
            f"outputs {h.levels()}, sleep {h.sleeping()}, {h.gclk_total - pulses} gated-clock pulses with CLK stopped")
    h.start_clock()
    h.check("ready_after_restart", await h.until(h.ready, READY_LIMIT) and not h.timeout(),
            "no READY after CLK restarts")
    records.append(h.stop())

    # STOPPED IN EVERY STATE WITH PD UNCHANGED
    for target in STATES:
        h = Harness(dut, f"clock_stopped_in_{target}")
        await h.start()
        h.check("ready", await wake(h), "no READY on the first wake")
        h.check("reached", await reach(h, target), f"{target} not reached")
        h.stop_clock()
        await h.cycles(1)
        held = h.levels()
        await h.cycles(40)
        h.check("outputs_hold", h.levels() == held, f"outputs moved with CLK stopped: {held} to {h.levels()}")
        h.start_clock()
        h.check("ready_after_restart", await h.until(h.ready, READY_LIMIT) and not h.timeout(),
                "no READY after CLK restarts")
        records.append(h.stop())
    finish("test_clock_stopped", records)


# RESET
@cocotb.test()
async def test_reset_in_every_state(dut):
    records = []
    for target in STATES + ("TIMEOUT",):
        h = Harness(dut, f"reset_in_{target}")
        await h.start()
        h.check("ready", await wake(h), "no READY on the first wake")
        if target == "TIMEOUT":
            h.forced_ok = 0
            await power_down(h)
            h.pd(0)
            h.check("reached", await h.until(lambda: h.timeout() and h.state() == "OFF", READY_LIMIT), "no TIMEOUT")
            h.forced_ok = None
        else:
            h.check("reached", await reach(h, target), f"{target} not reached")
        await h.reset(3)
        h.pd(0)
        h.check("ready_after_reset", await h.until(h.ready, READY_LIMIT) and not h.timeout(),
                "no READY after reset released with PD low")
        records.append(h.stop())
    finish("test_reset_in_every_state", records)


# RANDOM ORDER
@cocotb.test()
async def test_random_order(dut):
    records = []
    for seed in RANDOM_SEEDS:
        rng = random.Random(seed)
        h = Harness(dut, f"random_seed_{seed}")
        await h.start()
        for _ in range(RANDOM_ACTIONS):
            action = rng.choice(("pd_high", "pd_low", "pd_pulse", "reset", "clock_stop"))
            if action == "pd_high":
                h.pd(1)
                await h.cycles(rng.randint(1, 60))
            elif action == "pd_low":
                h.pd(0)
                await h.cycles(rng.randint(1, 300))
            elif action == "pd_pulse":
                h.pd(1)
                await h.cycles(rng.randint(1, 8))
                h.pd(0)
                await h.cycles(rng.randint(1, 40))
            elif action == "reset":
                await h.reset(rng.randint(1, 4))
                await h.cycles(rng.randint(1, 20))
            else:
                h.stop_clock()
                await h.cycles(rng.randint(1, 60))
                h.start_clock()
                await h.cycles(rng.randint(1, 20))
        h.pd(1)
        await h.cycles(10)
        h.check("ready_at_end", await wake(h) and not h.timeout(), "no READY after the random order")
        records.append(h.stop())
    finish("test_random_order", records)

