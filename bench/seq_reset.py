import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["tb/reset_test.sv", "tb/sequencer_cosim.sv", "rtl/sequencer_top.sv", "rtl/always_on.sv", "rtl/sequencer.sv",
           "rtl/clock_gate.sv"]


class ResetError(Exception):
    pass


def parse_log(text):
    """Unknown outputs counted by the reset test, checked against the offences it listed."""
    summary = re.findall(r"(?m)^reset test: (\d+) cases, (\d+) outputs each$", text)
    figure = re.findall(r"(?m)^unknown_outputs = (\d+)$", text)
    if len(summary) != 1 or len(figure) != 1:
        raise ResetError("the log holds no single summary of the reset test")
    if "did not finish" in text:
        raise ResetError("a case of the reset test did not finish")
    if re.search(r"(?m)^case \d+ started no wake$", text):
        raise ResetError("a case of the reset test started no wake after its last release")
    cases, outputs = map(int, summary[0])
    count = int(figure[0])
    listed = len(re.findall(r"(?m)^case \d+ \(.*\): \w+ unknown at \d+ ns$", text))
    if cases < 1 or outputs < 1 or count > cases * outputs or listed != count:
        raise ResetError(f"{count} unknown outputs counted, {listed} listed, in {cases} cases of {outputs}")
    return count


def main():
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise ResetError(f"missing tool {tool}")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "tb"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", str(image),
                    *(str(ROOT / source) for source in SOURCES)], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    (work / "reset_test.log").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise ResetError(f"vvp stopped with status {result.returncode}")
    count = parse_log(result.stdout)
    for line in result.stdout.splitlines():
        if line.startswith("case "):
            print(line)
    print(f"unknown_outputs = {count}")


if __name__ == "__main__":
    try:
        main()
    except (ResetError, subprocess.CalledProcessError) as error:
        print(f"reset test: {error}", file=sys.stderr)
        sys.exit(1)
