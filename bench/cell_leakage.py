import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import MeasureError, average, read_waveforms  # noqa: E402

PROBE = re.compile(r"^v\.(?:\S+\.)?vprobe_((?:[a-z0-9]+_)*[a-z0-9]+)__(\w+)#branch$")
SUPPLY = "vddsw#branch"
RAIL = "vddsw"
STATE = ("ready_n", "clock_stop")  # low and high in ON


def cell_currents(path):
    """Mean VDD current of each cell over the file, in A, with the supply's total."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    header = path.read_text().split("\n", 1)[0].split()
    probes = [name for name in header if PROBE.match(name.lower())]
    if not probes:
        raise MeasureError(f"{path}: no cell supply probe")
    time, waves = read_waveforms(path, probes + [SUPPLY, RAIL, *STATE])

    # The figures belong to ON, so a run that never got there must not pass for it.
    half = waves[RAIL].min() / 2
    ready_n, clock_stop = (waves[name] for name in STATE)
    if ready_n.max() > half or clock_stop.min() < half:
        raise MeasureError(f"{path}: the logic is not resting in ON (ready_n low, clock_stop high)")
    cells = {}
    for name in probes:
        kind, instance = PROBE.match(name.lower()).groups()
        cells[instance] = (kind, average(time, waves[name], time[0], time[-1]))
    return cells, -average(time, waves[SUPPLY], time[0], time[-1])


def summary(cells, total):
    """Figures of the leakage table: every cell, the largest one, and the flip-flops' share."""
    currents = np.array([current for _, current in cells.values()])
    if np.any(currents < -1e-12):
        raise MeasureError("a cell returns current into VDD at rest")
    cell_sum = currents.sum()
    largest = max(cells.items(), key=lambda item: item[1][1])
    flops = sum(current for kind, current in cells.values() if kind.startswith(("sg13g2_dfr", "sg13g2_dll")))
    return {
        "leak_total_na": total * 1e9,
        "leak_cells_na": cell_sum * 1e9,
        "leak_buffers_na": (total - cell_sum) * 1e9,
        "leak_largest_na": largest[1][1] * 1e9,
        "leak_storage_share": flops / cell_sum,
        "cells": len(cells),
    }


def table(cells, rows=10):
    """The largest leakers, then the sum of each cell type, as Markdown."""
    lines = ["| Instance | Cell | Leakage (nA) |", "|---|---|---|"]
    for instance, (kind, current) in sorted(cells.items(), key=lambda item: -item[1][1])[:rows]:
        lines.append(f"| {instance} | {kind} | {current * 1e9:.3f} |")
    kinds = {}
    for kind, current in cells.values():
        count, total = kinds.get(kind, (0, 0.0))
        kinds[kind] = (count + 1, total + current)
    lines += ["", "| Cell | Count | Leakage (nA) |", "|---|---|---|"]
    for kind, (count, total) in sorted(kinds.items(), key=lambda item: -item[1][1]):
        lines.append(f"| {kind} | {count} | {total * 1e9:.3f} |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Leakage of each cell of the sequencer at rest")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    folder = Path(arguments.folder)
    cells, total = cell_currents(folder / "leakage.txt")
    (folder / "leakage.md").write_text(table(cells))
    for name, value in summary(cells, total).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"cell_leakage: {error}", file=sys.stderr)
        sys.exit(1)
