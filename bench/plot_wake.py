import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_waveforms, wake  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waveforms")
    parser.add_argument("picture")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="Wake at typical (tt, 1.2 V, 27 C), 1 uA on VPP, 10 pF on GATE")
    args = parser.parse_args(argv)

    time, waves = read_waveforms(args.waveforms, ["pd", "vpp", "gate", "ready"])
    figures = wake(time, waves, args.vdd)

    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=90)
    for name, label in (("vpp", "VPP"), ("gate", "GATE"), ("ready", "READY"), ("pd", "PD")):
        axis.plot(time * 1e6, waves[name], label=label, linewidth=1.2)
    axis.axhspan(2.3, 2.7, color="0.9", zorder=0, label="VPP window")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title(args.title, fontsize=9)
    axis.text(0.99, 0.03, f"wake time {figures['wake_time_us']:.2f} us, READY at {figures['ready_time_us']:.2f} us",
              transform=axis.transAxes, ha="right", fontsize=8)
    axis.legend(fontsize=7, loc="center right")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
