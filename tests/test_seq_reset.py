import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import seq_reset  # noqa: E402

CLEAN = "reset test: 8 cases, 9 outputs each\nunknown_outputs = 0\n"
TWO = (
    "case 1 (clock stopped low in reset): ready unknown at 41000 ns\n"
    "case 7 (reset low from time 0 without an edge, clock started later): sleep unknown at 1000 ns\n"
    "reset test: 8 cases, 9 outputs each\nunknown_outputs = 2\n"
)


def test_clean_log():
    assert seq_reset.parse_log(CLEAN) == 0


def test_offences_are_counted():
    assert seq_reset.parse_log(TWO) == 2


@pytest.mark.parametrize("text", [
    "",
    "reset test: 8 cases, 9 outputs each\n",
    "unknown_outputs = 0\n",
    CLEAN + CLEAN,
    CLEAN.replace("= 0", "= x"),
    TWO.replace("= 2", "= 1"),
    CLEAN + "case 3 did not finish\n",
    "case 7 started no wake\n" + CLEAN,
])
def test_garbled_log_fails(text):
    with pytest.raises(seq_reset.ResetError):
        seq_reset.parse_log(text)


def test_reset_test_on_the_rtl(tmp_path):
    result = subprocess.run([sys.executable, ROOT / "bench/seq_reset.py"], capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"


def test_reset_from_time_0_needs_the_wrapper(tmp_path):
    # Design review RV17: the product's RTL alone, given RST_N low from time 0 with no event, is never reset.
    bench = (ROOT / "tb/reset_test.sv").read_text()
    assert bench.count("sequencer_cosim dut (.*);") == 1
    bare = tmp_path / "reset_test.sv"
    bare.write_text(bench.replace("sequencer_cosim dut (.*);", "sequencer_top dut (.*);")
                    .replace("assign sleep = dut.sleep;", ""))
    image = tmp_path / "reset_test.vvp"
    sources = [bare if source == "tb/reset_test.sv" else ROOT / source for source in seq_reset.SOURCES]
    subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", image, *sources], check=True)
    output = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True).stdout
    assert "case 7 started no wake" in output
    with pytest.raises(seq_reset.ResetError):
        seq_reset.parse_log(output)


def test_reset_test_catches_an_unreset_output(tmp_path):
    # The sequencer with READY left out of its reset
    source = (ROOT / "rtl/sequencer.sv").read_text()
    assert source.count("ready   <= 1'b0;") == 1
    broken = tmp_path / "sequencer.sv"
    broken.write_text(source.replace("ready   <= 1'b0;", ""))
    image = tmp_path / "reset_test.vvp"
    sources = [ROOT / source if source != "rtl/sequencer.sv" else broken for source in seq_reset.SOURCES]
    subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", image, *sources], check=True)
    output = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True).stdout
    assert seq_reset.parse_log(output) > 0


def test_missing_icarus_fails():
    result = subprocess.run([sys.executable, ROOT / "bench/seq_reset.py"], capture_output=True, text=True,
                            env={"PATH": "/nonexistent"})
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
