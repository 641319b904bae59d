import argparse
import os
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# WAVEFORM FILE

def read_waveforms(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: expected {len(header)} columns in every row")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    return data[:, 0], {name: columns[name.lower()] for name in names}


# EDGES

def crossings(time, value, level, edge):
    """Times at which value crosses level going up ("rise") or down ("fall"), interpolated."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge is rise or fall, not {edge!r}")
    above = value > level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    start, end = value[index], value[index + 1]
    return time[index] + (level - start) / (end - start) * (time[index + 1] - time[index])


def next_edge(time, value, level, edge, start, what):
    """The first crossing of level on the given edge after start."""
    times = crossings(time, value, level, edge)
    later = times[times > start]
    if not len(later):
        raise MeasureError(f"no {what} after {start * 1e6:.3f} us")
    return later[0]


def average(time, value, start, stop):
    """Mean of value over [start, stop], trapezoidal."""
    if not start < stop:
        raise MeasureError(f"empty window {start} to {stop}")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return np.trapezoid(samples, grid) / (stop - start)


# BENCH FIGURES

def wake(time, waves, vdd):
    release = next_edge(time, waves["pd"], vdd / 2, "fall", time[0], "PD release")
    gate_final = waves["gate"][-1]
    gate_up = next_edge(time, waves["gate"], 0.9 * gate_final, "rise", release, "GATE at 90% of final")
    ready_up = next_edge(time, waves["ready"], vdd / 2, "rise", release, "READY")
    after = time >= release
    return {
        "wake_time_us": (gate_up - release) * 1e6,
        "gate_final_v": gate_final,
        "vpp_peak_v": waves["vpp"][after].max(),
        "ready_time_us": (ready_up - release) * 1e6,
    }


def wake_late_clock(time, waves, vdd):
    """A wake whose clock starts after the reset and PD releases, timed from the first CLK edge."""
    reset = next_edge(time, waves["rst_n"], vdd / 2, "rise", time[0], "RST_N release")
    release = next_edge(time, waves["pd"], vdd / 2, "fall", time[0], "PD release")
    clock = next_edge(time, waves["clk"], vdd / 2, "rise", time[0], "CLK edge")
    if clock <= max(reset, release):
        raise MeasureError(f"CLK starts at {clock * 1e6:.3f} us, before the reset and PD are released")
    gate_final = waves["gate"][-1]
    gate_up = next_edge(time, waves["gate"], 0.9 * gate_final, "rise", clock, "GATE at 90% of final")
    ready_up = next_edge(time, waves["ready"], vdd / 2, "rise", clock, "READY")
    return {
        "wake_time_us": (gate_up - clock) * 1e6,
        "ready_time_us": (ready_up - clock) * 1e6,
        "gate_final_v": gate_final,
        "vpp_peak_v": waves["vpp"][time >= release].max(),
        "clock_delay_us": (clock - release) * 1e6,
    }


def hold(time, waves, vdd):
    """VPP window and VDD current over whole hold cycles. A cycle runs from one burst start to the next."""
    release = next_edge(time, waves["pd"], vdd / 2, "fall", time[0], "PD release")
    ready_up = next_edge(time, waves["ready"], vdd / 2, "rise", release, "READY")
    starts = crossings(time, waves["vpp_ok"], vdd / 2, "fall")
    starts = starts[starts > ready_up][:3]
    figures = {"hold_cycles": max(len(starts) - 1, 0), "ready_time_us": (ready_up - release) * 1e6}
    window = time >= ready_up
    figures["vpp_min_v"] = waves["vpp"][window].min()
    figures["vpp_max_v"] = waves["vpp"][window].max()
    if len(starts) == 3:
        supply = -(waves["i(vdd)"] + waves["i(vddseq)"])
        figures["ivdd_hold_ua"] = average(time, supply, starts[0], starts[2]) * 1e6
    return figures


def powerdown(time, waves, vdd, settle, window):
    """Supply currents at rest, in the last two windows before the clock starts, and after the wake.

    The rest ends at the first CLK edge or at the release, whichever comes first, because the
    sequencer draws its wake current from the clock's first edges.
    """
    powered = next_edge(time, waves["pd"], vdd / 2, "rise", time[0], "PD high from power-up")
    release = next_edge(time, waves["pd"], vdd / 2, "fall", powered, "PD release")
    rest_end = min(release, next_edge(time, waves["clk"], vdd / 2, "rise", time[0], "CLK edge"))
    if rest_end - 2 * window < powered:
        raise MeasureError("the rest before the clock starts is shorter than two windows")
    ready_up = next_edge(time, waves["ready"], vdd / 2, "rise", release, "READY after the release")
    down = next_edge(time, waves["pd"], vdd / 2, "rise", release, "PD rising after the wake")
    if ready_up > down:
        raise MeasureError("PD rose again before READY, so the wake did not finish")
    if down + settle >= time[-1]:
        raise MeasureError("the run ends before power-down has settled")

    # AT REST
    supply = -waves["i(vdd)"]
    sequencer = -waves["i(vddseq)"]
    earlier = average(time, supply, rest_end - 2 * window, rest_end - window)
    rest = average(time, supply, rest_end - window, rest_end)
    rest_sequencer = average(time, sequencer, rest_end - window, rest_end)

    # AFTER THE WAKE
    after = average(time, supply, down + settle, time[-1])
    after_sequencer = average(time, sequencer, down + settle, time[-1])

    asleep = ((time > powered) & (time < release)) | (time > down)
    return {
        "ivdd_pd_na": max(rest, after) * 1e9,
        "iseq_pd_na": max(rest_sequencer, after_sequencer) * 1e9,
        "iseq_rest_na": rest_sequencer * 1e9,
        "iseq_after_wake_na": after_sequencer * 1e9,
        "ivdd_rest_na": rest * 1e9,
        "ivdd_settle_na": abs(rest - earlier) * 1e9,
        "ivdd_after_wake_na": after * 1e9,
        "vpp_rest_v": average(time, waves["vpp"], rest_end - window, rest_end),
        "tap_pd_max_v": waves["tap"][asleep].max(),
    }


def time_above(time, value, level, start):
    """Total time after start that value spends above level, crossings interpolated."""
    inside = time > start
    grid = np.concatenate(([start], time[inside]))
    samples = np.concatenate(([np.interp(start, time, value)], value[inside]))
    edges = np.sort(np.concatenate((grid, crossings(grid, samples, level, "rise"), crossings(grid, samples, level, "fall"))))
    middle = np.interp((edges[:-1] + edges[1:]) / 2, grid, samples)
    return np.sum(np.diff(edges)[middle > level])


def vref_high(time, waves, vdd, limit=3.3):
    """Exposure of the hv devices with the reference stuck high, from PD release to VPP back under limit."""
    release = next_edge(time, waves["pd"], vdd / 2, "fall", time[0], "PD release")
    timeout_up = next_edge(time, waves["timeout"], vdd / 2, "rise", release, "TIMEOUT")
    if waves["vpp"][-1] >= limit:
        raise MeasureError(f"VPP is still {waves['vpp'][-1]:.3f} V at the end of the run, above {limit} V")
    after = time >= release
    return {
        "vpp_peak_v": waves["vpp"][after].max(),
        "over_limit_us": time_above(time, waves["vpp"], limit, release) * 1e6,
        "timeout_time_us": (timeout_up - release) * 1e6,
        "gate_max_v": waves["gate"].max(),
    }


def rewake(time, waves, vdd, driver_delay=200e-9):
    """A wake cancelled by PD in RAMP, then a second wake from the charged rail."""
    release = next_edge(time, waves["pd"], vdd / 2, "fall", time[0], "PD release")
    cancel = next_edge(time, waves["pd"], vdd / 2, "rise", release, "PD rising in the first wake")
    second = next_edge(time, waves["pd"], vdd / 2, "fall", cancel, "second PD release")
    ready_up = next_edge(time, waves["ready"], vdd / 2, "rise", second, "READY after the second release")
    if cancel + driver_delay >= second:
        raise MeasureError("PD is high for less than the synchroniser and driver delay")

    # FIRST WAKE
    first = (time >= release) & (time <= second)
    ok_up = crossings(time, waves["vpp_ok"], vdd / 2, "rise")
    ok_up = ok_up[(ok_up > release) & (ok_up < second)]
    connected = crossings(time, waves["gate_en"], vdd / 2, "rise")
    connected = connected[(connected > release) & (connected < second)]
    ready_early = crossings(time, waves["ready"], vdd / 2, "rise")

    # POWERED DOWN
    asleep = (time >= cancel + driver_delay) & (time <= second)
    figures = {
        "ready_time_us": (ready_up - second) * 1e6,
        "timeout_set": int(np.any(waves["timeout"] > vdd / 2)),
        "vpp_peak_v": waves["vpp"].max(),
        "gate_pd_max_v": waves["gate"][asleep].max(),
        "gate_release_v": float(np.interp(second, time, waves["gate"])),
        "vpp_at_pd_v": float(np.interp(cancel, time, waves["vpp"])),
        "ramp_peak_v": waves["vpp"][first].max(),
        "vpp_at_release_v": float(np.interp(second, time, waves["vpp"])),
        "gate_en_at_pd_v": float(np.interp(cancel, time, waves["gate_en"])),
        "first_connect": len(connected),
        "first_ready": int(np.any((ready_early > release) & (ready_early < second))),
    }
    if len(ok_up):
        figures["pd_after_vpp_ok_ns"] = (cancel - ok_up[0]) * 1e9
    return figures


def high_widths(time, value, level, low, start):
    """Widths at level of the pulses of value that rise through low after start and fall through it again.

    A pulse that never reaches level (a runt) has width 0. A pulse still high at the end is left out.
    """
    rises = crossings(time, value, low, "rise")
    falls = crossings(time, value, low, "fall")
    half_rises = crossings(time, value, level, "rise")
    half_falls = crossings(time, value, level, "fall")
    widths = []
    for rise in rises[rises > start]:
        later = falls[falls > rise]
        if not len(later):
            continue
        up = half_rises[(half_rises > rise) & (half_rises < later[0])]
        down = half_falls[(half_falls > rise) & (half_falls < later[0])]
        widths.append(down[-1] - up[0] if len(up) and len(down) else 0.0)
    return np.array(widths)


def gaps_before(rises, other_rises, other_falls, end):
    """For each rise, the time since the other signal last fell; negative where the other is still high.

    The other signal's fall that counts is the first one after its latest rise before this rise, or its
    latest fall where it has not risen before; a fall that never comes counts at end. Rises before the
    other signal has ever been high are left out.
    """
    gaps = []
    for rise in rises:
        earlier = other_rises[other_rises < rise]
        if len(earlier):
            later = other_falls[other_falls > earlier[-1]]
            gaps.append(rise - (later[0] if len(later) else end))
            continue
        earlier = other_falls[other_falls < rise]
        if len(earlier):
            gaps.append(rise - earlier[-1])
    return np.array(gaps)


def clkbuf(time, waves, vdd, off_level=0.1):
    """Phases of the hold unit after the input gate opens at points across the clock cycle.

    An opening is a falling VPP_OK. A phase is a pulse above off_level of vdd; its width is read at vdd/2,
    and one that never reaches vdd/2 counts as 0. The non-overlap runs from one phase falling through
    off_level of vdd to the other rising through it, negative where they overlap.
    """
    openings = crossings(time, waves["vpp_ok"], vdd / 2, "fall")
    clock = crossings(time, waves["clk"], vdd / 2, "rise")
    if not len(openings):
        raise MeasureError("VPP_OK never falls, so the gate never opens")
    if len(clock) < 3:
        raise MeasureError("fewer than three clock edges")
    period = np.median(np.diff(clock))

    # OPENING POINTS IN THE CYCLE
    positions = []
    for opening in openings:
        before = clock[clock <= opening]
        if not len(before) or opening - before[-1] > 1.5 * period:
            raise MeasureError(f"no clock edge in the cycle before the opening at {opening * 1e6:.3f} us")
        positions.append((opening - before[-1]) / period % 1.0)
    positions = np.sort(positions)
    spacing = np.diff(np.concatenate((positions, [positions[0] + 1.0])))

    # PHASES AFTER THE FIRST OPENING
    start = openings[0]
    low = off_level * vdd
    widths = np.concatenate([high_widths(time, waves[name], vdd / 2, low, start) for name in ("ph1h", "ph2h")])
    if not len(widths):
        raise MeasureError("no whole phase after the gate opens")
    edges = {name: (crossings(time, waves[name], low, "rise"), crossings(time, waves[name], low, "fall"))
             for name in ("ph1h", "ph2h")}
    rises1, falls1 = edges["ph1h"]
    rises2, falls2 = edges["ph2h"]
    gaps = np.concatenate((gaps_before(rises1[rises1 > start], rises2, falls2, time[-1]),
                           gaps_before(rises2[rises2 > start], rises1, falls1, time[-1])))
    if not len(gaps):
        raise MeasureError("no phase follows the other after the gate opens")
    return {
        "openings": len(openings),
        "opening_spacing_ns": spacing.max() * period * 1e9,
        "phases": len(widths),
        "shortest_phase_ns": widths.min() * 1e9,
        "nonoverlap_ns": gaps.min() * 1e9,
    }


BENCHES = {
    "wake": (wake, ["pd", "gate", "vpp", "ready"]),
    "wake_late_clock": (wake_late_clock, ["pd", "rst_n", "clk", "gate", "vpp", "ready"]),
    "hold": (hold, ["pd", "ready", "vpp_ok", "vpp", "i(vdd)", "i(vddseq)"]),
    "powerdown": (powerdown, ["pd", "clk", "ready", "vpp", "tap", "i(vdd)", "i(vddseq)"]),
    "vref_high": (vref_high, ["pd", "timeout", "vpp", "gate"]),
    "rewake": (rewake, ["pd", "gate", "vpp", "ready", "timeout", "vpp_ok", "gate_en"]),
    "clkbuf": (clkbuf, ["clk", "vpp_ok", "ph1h", "ph2h"]),
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--file", help="waveform file (default: BENCH.txt in $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--settle-us", type=float, default=4.0)
    parser.add_argument("--window-us", type=float, default=100.0)
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    path = args.file or Path(os.environ["SIGNOFF_DIR"]) / f"{args.bench}.txt"
    function, names = BENCHES[args.bench]
    extra = {}
    if args.bench == "powerdown":
        extra = {"settle": args.settle_us * 1e-6, "window": args.window_us * 1e-6}
    try:
        time, waves = read_waveforms(path, names)
        figures = function(time, waves, vdd, **extra)
    except MeasureError as error:
        print(f"error: {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
