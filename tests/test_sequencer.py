import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ("sequencer_top.sv", "always_on.sv", "sequencer.sv", "clock_gate.sv")


def test_directed_sequencer_cases(tmp_path):
    image = tmp_path / "cases.vvp"
    sources = [ROOT / "tb/sequencer_cases.sv", *(ROOT / "rtl" / name for name in RTL)]
    subprocess.run(["iverilog", "-g2012", "-s", "sequencer_cases", "-o", image, *sources], check=True)
    output = subprocess.run(["vvp", "-n", image], check=True, capture_output=True, text=True).stdout
    summary = re.search(r"(?m)^(\d+) passed, (\d+) failed$", output)
    assert summary, output
    assert int(summary[1]) == 33 and int(summary[2]) == 0, output
