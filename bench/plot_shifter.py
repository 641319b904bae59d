import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_waveforms  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waveforms")
    parser.add_argument("picture")
    parser.add_argument("--edges-us", type=float, nargs=2, default=[4.0, 4.5], help="rising and falling input edge")
    parser.add_argument("--title", default="Level shifter and driver at slow_cold (ss, 1.08 V, 0 C), VPP 2.7 V, 10 pF")
    args = parser.parse_args(argv)

    time, waves = read_waveforms(args.waveforms, ["v(in)", "v(out)", "v(outb)", "v(gate)"])

    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), dpi=90, sharey=True)
    for axis, edge, label in zip(axes, args.edges_us, ("IN rising", "IN falling")):
        inside = (time >= edge * 1e-6 - 2e-9) & (time <= edge * 1e-6 + 12e-9)
        for name, trace in (("v(in)", "IN"), ("v(out)", "OUT"), ("v(outb)", "OUTB"), ("v(gate)", "GATE")):
            axis.plot((time[inside] - edge * 1e-6) * 1e9, waves[name][inside], label=trace, linewidth=1.0)
        axis.set_xlabel(f"time from {label} (ns)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("V")
    axes[1].legend(fontsize=7, loc="center right")
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
