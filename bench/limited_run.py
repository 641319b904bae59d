import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from decks import RunError, limited_simulate  # noqa: E402

BENCHES = ["hold", "wake", "wake_late_clock", "powerdown"]


def figures(bench, folder, vdd, settle=4e-6, window=100e-6):
    """Figures of one run from the waveform file that its deck wrote in folder."""
    function, names = measure.BENCHES[bench]
    extra = {"settle": settle, "window": window} if bench == "powerdown" else {}
    time, waves = measure.read_waveforms(Path(folder) / f"{bench}.txt", names)
    result = function(time, waves, vdd, **extra)
    result["simulated_us"] = time[-1] * 1e6
    return result


def main():
    parser = argparse.ArgumentParser(description="A whole-circuit deck run with the voltage-limited PSP103, then measured")
    parser.add_argument("bench", choices=BENCHES)
    parser.add_argument("--settle-us", type=float, default=4.0, help="power-down: wait after PD rises again")
    parser.add_argument("--window-us", type=float, default=100.0, help="power-down: each averaging window at rest")
    arguments = parser.parse_args()
    folder, vdd, seconds = limited_simulate(arguments.bench, f"bench/{arguments.bench}.sp")
    result = figures(arguments.bench, folder, vdd, arguments.settle_us * 1e-6, arguments.window_us * 1e-6)
    result["cpu_s"] = seconds
    for name, value in result.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, measure.MeasureError, ValueError) as error:
        print(f"limited_run: {error}", file=sys.stderr)
        sys.exit(1)
