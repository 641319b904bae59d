import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from decks import RunError, limited_simulate  # noqa: E402
from measure import MeasureError, average, crossings, next_edge, read_waveforms  # noqa: E402

COLUMNS = ["clk", "pd", "ready", "timeout", "vddsw", "sleep", "i(vddseq)"]

# Whole CLK cycles of each window
CLOCK_SKIP = 4        # sleep with CLK running, after CLK starts again
CLOCK_CYCLES = 12
ON_CYCLES = 12        # ON, ending at the last edge before PD rises
READY_FALL = 4        # READY is low this many cycles after PD rises
DRAIN_SLEEP = 14      # sleep checked from here to the end of the run
TIMEOUT_SLEEP = 8     # sleep checked from here, after PD clears TIMEOUT, to the end of the rest
SETTLED = 4           # the header's average drop is read from here to READY


def window_min(time, value, start, stop):
    """Lowest value over [start, stop], the interpolated ends included."""
    inside = (time > start) & (time < stop)
    return min(np.interp(start, time, value), np.interp(stop, time, value), value[inside].min(initial=np.inf))


def window_max(time, value, start, stop):
    return -window_min(time, -value, start, stop)


def clock_edges(time, clock, level):
    rises = crossings(time, clock, level, "rise")
    if len(rises) < 3:
        raise MeasureError("fewer than three CLK edges")
    return rises, float(np.median(np.diff(rises)))


def rest_window(rises, wake, window):
    """The stopped-clock rest before the wake: the last CLK edge before it and the first after it."""
    before = rises[rises < wake]
    if len(before) < 2:
        raise MeasureError("no CLK edges before the wake")
    gaps = np.diff(before)
    index = int(np.argmax(gaps))
    if gaps[index] < 2 * window:
        raise MeasureError(f"the longest stop of CLK before the wake, {gaps[index] * 1e6:.3f} us, "
                           f"holds no two {window * 1e6:.3f} us windows")
    return before[index], before[index + 1]


def droop(time, vddsw, edges):
    """Largest dip of the rail below its level at a clock edge, before the next edge."""
    dips = [np.interp(start, time, vddsw) - window_min(time, vddsw, start, stop)
            for start, stop in zip(edges[:-1], edges[1:])]
    return max(dips)


def asleep(time, sleep, start, stop, level, what):
    if not start < stop:
        raise MeasureError(f"empty window for {what}")
    if window_min(time, sleep, start, stop) < level:
        raise MeasureError(f"not asleep {what}")


def figures(time, waves, vdd, window=10e-6):
    """Figures of the phases that the run holds: sleep, then the wake from sleep, then ON and DRAIN.

    A run without a PD fall ends in sleep, and one without a PD rise after the fall ends after READY.
    """
    half = vdd / 2
    current = -waves["i(vddseq)"]
    rises, period = clock_edges(time, waves["clk"], half)
    falls = crossings(time, waves["pd"], half, "fall")
    wake = falls[-1] if len(falls) else None
    before_wake = wake if wake is not None else time[-1]
    result = {}

    # SLEEP, CLK STOPPED
    stopped, restart = rest_window(rises, before_wake, window)
    asleep(time, waves["sleep"], restart - 2 * window, restart, half, "through the rest")
    early = average(time, current, restart - 2 * window, restart - window)
    late = average(time, current, restart - window, restart)
    result["iseq_sleep_na"] = late * 1e9
    result["iseq_sleep_change_na"] = (late - early) * 1e9
    result["vddsw_rest_v"] = average(time, waves["vddsw"], restart - window, restart)

    # SLEEP, CLK RUNNING
    running = rises[rises >= restart]
    if len(running) <= CLOCK_SKIP + CLOCK_CYCLES or running[CLOCK_SKIP + CLOCK_CYCLES] > before_wake:
        raise MeasureError(f"fewer than {CLOCK_SKIP + CLOCK_CYCLES} CLK cycles in sleep after the rest")
    start, stop = running[CLOCK_SKIP], running[CLOCK_SKIP + CLOCK_CYCLES]
    asleep(time, waves["sleep"], start, stop, half, "with CLK running")
    result["iseq_sleep_clock_na"] = average(time, current, start, stop) * 1e9

    # TIMEOUT TO SLEEP
    # Only a run whose first wake ends in TIMEOUT has this figure.
    timeouts = crossings(time, waves["timeout"], half, "rise")
    timeouts = timeouts[timeouts < stopped]
    if len(timeouts):
        clears = crossings(time, waves["pd"], half, "rise")
        clears = clears[(clears > timeouts[0]) & (clears < stopped)]
        entered = False
        if len(clears):
            entered = window_min(time, waves["sleep"], clears[0] + TIMEOUT_SLEEP * period, restart) > half
        result["sleep_after_timeout"] = float(entered)
    if wake is None:
        return result

    # WAKE
    # A rail that has not decayed below 90% by the wake counts as up at once.
    rail_up = wake
    if np.interp(wake, time, waves["vddsw"]) < 0.9 * vdd:
        rail_up = next_edge(time, waves["vddsw"], 0.9 * vdd, "rise", wake, "VDDSW at 90% of VDD")
    ready = next_edge(time, waves["ready"], half, "rise", wake, "READY")
    edges = np.sort(np.concatenate([rises, crossings(time, waves["clk"], half, "fall")]))
    edges = edges[(edges >= rail_up) & (edges <= ready)]
    if len(edges) < 10:
        raise MeasureError("fewer than ten CLK edges between VDDSW's rise and READY")
    result["rail_rise_ns"] = (rail_up - wake) * 1e9
    result["rail_droop_pct"] = 100 * droop(time, waves["vddsw"], edges) / vdd
    result["rail_drop_mv"] = (vdd - average(time, waves["vddsw"], rail_up + SETTLED * period, ready)) * 1e3
    result["ready_us"] = (ready - wake) * 1e6
    result["iseq_wake_ua"] = average(time, current, wake, ready) * 1e6
    result["timeout_max_v"] = window_max(time, waves["timeout"], wake, time[-1])
    downs = crossings(time, waves["pd"], half, "rise")
    downs = downs[downs > wake]
    if not len(downs):
        return result

    # ON
    down = downs[0]
    if ready > down:
        raise MeasureError("READY rises after PD")
    if time[-1] < down + (DRAIN_SLEEP + 2) * period:
        raise MeasureError(f"the run ends {(time[-1] - down) * 1e6:.3f} us after PD rises, before sleep is judged")
    on_edges = rises[rises < down]
    start, stop = on_edges[-1 - ON_CYCLES], on_edges[-1]
    if start < ready:
        raise MeasureError(f"fewer than {ON_CYCLES} CLK cycles in ON before PD rises")
    result["iseq_on_ua"] = average(time, current, start, stop) * 1e6

    # DRAIN TO SLEEP
    result["ready_off_max_v"] = window_max(time, waves["ready"], down + READY_FALL * period, time[-1])
    check = window_min(time, waves["sleep"], down + DRAIN_SLEEP * period, time[-1])
    result["sleep_after_drain"] = float(check > half)
    return result


def run(window):
    """The deck at signoff's corner with the voltage-limited PSP103, then its figures and CPU time.

    The kit's build stopped with "timestep too small" at the first CLK edge after the stopped-clock
    rest, the NaN that the limited build mends in the hold runs.
    """
    folder, vdd, seconds = limited_simulate("sequencer_current", "bench/sequencer_current.sp")
    time, waves = read_waveforms(folder / "sequencer_current.txt", COLUMNS)
    result = figures(time, waves, vdd, window)
    result["cpu_s"] = seconds
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's current bench on the kit's cells")
    parser.add_argument("--run", action="store_true", help="simulate the deck first, as signoff's command bench")
    parser.add_argument("--file", help="an existing waveform file to measure")
    parser.add_argument("--vdd", type=float, help="with --file")
    parser.add_argument("--window-us", type=float, default=10.0, help="each averaging window of the rest")
    arguments = parser.parse_args(argv)
    window = arguments.window_us * 1e-6
    if arguments.run:
        result = run(window)
    elif arguments.file and arguments.vdd:
        time, waves = read_waveforms(arguments.file, COLUMNS)
        result = figures(time, waves, arguments.vdd, window)
    else:
        parser.error("give --run, or --file and --vdd")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, MeasureError) as error:
        print(f"sequencer_current: {error}", file=sys.stderr)
        sys.exit(1)
