import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "bench"))

import measure  # noqa: E402
from model import hold  # noqa: E402
from model.loop import LoopParameters  # noqa: E402
from model.wake import simulate_wake, wake_time  # noqa: E402

CLOCK_HZ = 20e6
LOAD = 1e-6
SWEEP_LOADS = np.array([0.1, 0.25, 0.5, 0.75, 1.0, 1.5, 2.0]) * 1e-6
SWEEP_CLOCKS = np.array([10, 15, 20, 25, 30, 35, 40]) * 1e6
NOISE_NOTE = "comparator noise is an estimate from .noise of the comparator with its divider"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class PlotError(Exception):
    pass


# INPUTS

def load_record(path):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no model record {path}; run the model bench first")
    try:
        record = json.loads(path.read_text())
        return LoopParameters(**record["parameters"]), record["figures"]
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise PlotError(f"{path}: not a model record ({error})") from None


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise PlotError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def deck_params(deck_text, names):
    """The last plain value that the deck's .param lines give each name, as ngspice takes the last one."""
    values = {}
    for line in deck_text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in re.findall(r"(\w+)\s*=\s*([^\s{}]+)(?=\s|$)", line[6:]):
            if name.lower() in names:
                values[name.lower()] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise PlotError(f"the deck sets no {', '.join(missing)}")
    return {name: spice_number(values[name]) for name in names}


def transistor_wakes(folders):
    """(load, clock, stop, release, wake time) of every wake run under the signoff sim folders."""
    runs = []
    for folder in folders:
        found = sorted(Path(folder).glob("**/wake.txt"))
        if not found:
            raise PlotError(f"no wake run under {folder}")
        for path in found:
            params = deck_params((path.parent / "run.sp").read_text(), ["iload", "tclk", "trelease", "vdd"])
            time, waves = measure.read_waveforms(path, ["pd", "gate", "vpp", "ready"])
            figures = measure.wake(time, waves, params["vdd"])
            runs.append((params["iload"], 1 / params["tclk"], time[-1], params["trelease"], figures["wake_time_us"]))
    return runs


# MODEL

def model_wake_us(parameters, load, clock, stop=14e-6, release=1e-6):
    changed = parameters.replace(load=load, clock_hz=clock)
    return wake_time(*simulate_wake(changed, release=release, stop=stop), release=release) * 1e6


def hold_rows(parameters, figures, loads=(100e-9, 1e-6)):
    noise = figures["comparator_noise_estimate_uv"] * 1e-6
    rows = []
    for load in loads:
        changed = parameters.replace(load=load)
        highest, lowest = hold.ripple(changed)
        noisy_high, noisy_low = hold.ripple(changed, noise_rms=noise)
        current = hold.hold_current(changed, figures["comparator_ua"] * 1e-6, figures["pump_idle_ua"] * 1e-6,
                                    figures["hold_switching_ua"] * 1e-6)
        rows.append(dict(load=load, low=lowest, high=highest, noisy_low=noisy_low, noisy_high=noisy_high,
                         duty=hold.duty(changed), current=current))
    return rows


def bench_hold(folder, load):
    """The hold bench's figures at one load from a signoff sim folder, or the reason there are none."""
    name = f"{load * 1e9:g}n" if load < 1e-6 else f"{load * 1e6:g}u"
    runs = [path for path in sorted(Path(folder).glob(f"*iload_{name}")) if "sample" not in path.name]
    if not runs:
        return None, f"no hold run at {name}A under {folder}"
    log = (runs[0] / "run.log").read_text(errors="replace") if (runs[0] / "run.log").is_file() else ""
    stop = re.search(r"timestep too small; time = ([-+0-9.eE]+)", log, re.IGNORECASE)
    if stop:
        return None, f"the run stopped with 'timestep too small' at {float(stop.group(1)) * 1e6:.3f} us"
    try:
        time, waves = measure.read_waveforms(runs[0] / "hold" / "hold.txt", ["ready", "vpp_ok", "vpp", "i(vdd)", "i(vddseq)"])
        figures = measure.hold(time, waves, deck_params((runs[0] / "run.sp").read_text(), ["vdd"])["vdd"])
    except measure.MeasureError as error:
        return None, str(error)
    if "ivdd_hold_ua" not in figures:
        return None, f"only {figures['hold_cycles']} whole hold cycles in the run"
    return figures, None


# PLOT

def plot(parameters, runs, path):
    figure, (by_load, by_clock) = plt.subplots(1, 2, figsize=(6.4, 2.6), dpi=100, sharey=True)
    by_load.plot(SWEEP_LOADS * 1e6, [model_wake_us(parameters, load, CLOCK_HZ) for load in SWEEP_LOADS],
                 color="C0", label="model")
    by_clock.plot(SWEEP_CLOCKS / 1e6, [model_wake_us(parameters, LOAD, clock) for clock in SWEEP_CLOCKS],
                  color="C0", label="model")
    for load, clock, _, _, took in runs:
        if abs(clock - CLOCK_HZ) < 1:
            by_load.plot(load * 1e6, took, "o", color="C1", label="transistors")
        if abs(load - LOAD) < 1e-12:
            by_clock.plot(clock / 1e6, took, "o", color="C1", label="transistors")
    by_load.set_xlabel("load on VPP (uA), 20 MHz")
    by_clock.set_xlabel("clock (MHz), 1 uA")
    by_load.set_ylabel("wake time (us)")
    for axis in (by_load, by_clock):
        axis.set_ylim(0, 10)
        axis.grid(True, linewidth=0.3)
        handles, labels = axis.get_legend_handles_labels()
        unique = dict(zip(labels, handles))
        axis.legend(unique.values(), unique.keys(), fontsize=7, loc="upper right")
    figure.suptitle("Wake time, model against transistors, typical corner", fontsize=9)
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="Model against transistors at the fitted corner, and the datasheet plot")
    parser.add_argument("record", help="model.json written by the model bench")
    parser.add_argument("--wake-runs", nargs="*", default=[], help="signoff sim folders of the wake bench")
    parser.add_argument("--hold-runs", help="signoff sim folder of the hold bench at the same corner")
    parser.add_argument("--png", help="plot of wake time against load and clock")
    arguments = parser.parse_args()
    parameters, figures = load_record(arguments.record)

    # WAKE
    runs = transistor_wakes(arguments.wake_runs)
    if runs:
        print("Wake time (us), model against transistors (wake bench), typical")
        print("| Load (uA) | Clock (MHz) | Model | Transistors | Error (%) |")
        print("|---|---|---|---|---|")
        for load, clock, stop, release, took in sorted(runs, key=lambda run: (run[1], run[0])):
            model = model_wake_us(parameters, load, clock, stop=stop, release=release)
            print(f"| {load * 1e6:g} | {clock / 1e6:g} | {model:.2f} | {took:.2f} | {(model - took) / took * 100:+.1f} |")

    # HOLD
    print()
    print(f"Hold, model at 20 MHz; the noisy window adds 3 sigma, and the {NOISE_NOTE}")
    print("| Load | VPP low (V) | VPP high (V) | with noise (V) | Pump duty | Hold current (uA) |")
    print("|---|---|---|---|---|---|")
    rows = hold_rows(parameters, figures)
    for row in rows:
        print(f"| {row['load'] * 1e6:g} uA | {row['low']:.3f} | {row['high']:.3f} | {row['noisy_low']:.3f} to "
              f"{row['noisy_high']:.3f} | {row['duty']:.3f} | {row['current'] * 1e6:.2f} |")
    if arguments.hold_runs:
        print()
        print("Hold, model against the hold bench (transistors, from READY on, so the wake's overshoot counts)")
        print("| Load | VPP low, model / bench (V) | VPP high, model / bench (V) | Hold current, model / bench (uA) |")
        print("|---|---|---|---|")
        for row in rows:
            bench, reason = bench_hold(arguments.hold_runs, row["load"])
            if bench is None:
                print(f"| {row['load'] * 1e6:g} uA | {row['low']:.3f} / none | {row['high']:.3f} / none | "
                      f"{row['current'] * 1e6:.2f} / none ({reason}) |")
            else:
                print(f"| {row['load'] * 1e6:g} uA | {row['low']:.3f} / {bench['vpp_min_v']:.3f} | {row['high']:.3f} / "
                      f"{bench['vpp_max_v']:.3f} | {row['current'] * 1e6:.2f} / {bench['ivdd_hold_ua']:.2f} |")

    if arguments.png:
        plot(parameters, runs, arguments.png)


if __name__ == "__main__":
    try:
        main()
    except (PlotError, measure.MeasureError, ValueError) as error:
        print(f"model plots: {error}", file=sys.stderr)
        sys.exit(1)
