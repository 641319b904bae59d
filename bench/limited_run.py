import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import measure  # noqa: E402
from decks import RunError, header_params, limited_init, simulate  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description="A whole-circuit deck run with the voltage-limited PSP103, then measured")
    parser.add_argument("bench", choices=["hold", "wake"])
    arguments = parser.parse_args()
    environment = dict(os.environ)
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR")
               if not environment.get(name)]
    if missing:
        raise RunError(f"not set: {', '.join(missing)}")

    # The corner's and the row's parameters go last, as signoff places them in a plain deck.
    params = header_params(environment["SIGNOFF_HEADER"])
    vdd = params.pop("vdd", environment["SIGNOFF_VDD"])
    init = limited_init(Path(environment["SPICE_USERINIT_DIR"]) / ".spiceinit")
    folder, _, seconds = simulate(arguments.bench, f"bench/{arguments.bench}.sp", dict(environment, SIGNOFF_VDD=vdd),
                                  params, init)

    function, names = measure.BENCHES[arguments.bench]
    time, waves = measure.read_waveforms(folder / f"{arguments.bench}.txt", names)
    figures = function(time, waves, float(vdd))
    figures["cpu_s"] = seconds
    figures["simulated_us"] = time[-1] * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (RunError, measure.MeasureError, ValueError) as error:
        print(f"limited_run: {error}", file=sys.stderr)
        sys.exit(1)
