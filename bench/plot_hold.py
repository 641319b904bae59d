import argparse
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import average, hold, read_waveforms  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("waveforms")
    parser.add_argument("picture")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--title", default="Hold at typical (tt, 1.2 V, 27 C), 100 nA on VPP")
    args = parser.parse_args(argv)

    time, waves = read_waveforms(args.waveforms, ["pd", "ready", "vpp_ok", "vpp", "i(vdd)", "i(vddseq)"])
    figures = hold(time, waves, args.vdd)
    supply = -(waves["i(vdd)"] + waves["i(vddseq)"])
    edges = np.arange(time[0], time[-1], 1e-6)
    means = [average(time, supply, start, start + 1e-6) * 1e6 for start in edges[:-1]]

    figure, (rail, current) = plt.subplots(2, 1, figsize=(7, 4.4), dpi=90, sharex=True,
                                           gridspec_kw={"height_ratios": [3, 1]})
    rail.plot(time * 1e6, waves["vpp"], label="VPP", linewidth=1.0)
    rail.plot(time * 1e6, 2.3 + 0.1 * waves["ready"] / args.vdd, label="READY (scaled)", linewidth=1.0)
    rail.axhspan(2.3, 2.7, color="0.92", zorder=0, label="VPP window")
    rail.set_ylim(2.1, 2.75)
    rail.set_ylabel("V")
    rail.set_title(args.title, fontsize=9)
    rail.text(0.99, 0.04, f"VPP {figures['vpp_min_v']:.3f} to {figures['vpp_max_v']:.3f} V after READY, "
              f"{figures['ivdd_hold_ua']:.2f} uA from VDD over {figures['hold_cycles']} hold cycles",
              transform=rail.transAxes, ha="right", fontsize=8)
    rail.legend(fontsize=7, loc="upper right")
    rail.grid(alpha=0.3)

    current.stairs(means, edges * 1e6, linewidth=1.0)
    current.set_yscale("log")
    current.set_ylabel("VDD, 1 us mean (uA)", fontsize=8)
    current.set_xlabel("time (us)")
    current.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
