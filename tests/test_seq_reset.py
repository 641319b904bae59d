import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import seq_reset  # noqa: E402

CLEAN = "reset test: 7 cases, 8 outputs each\nunknown_outputs = 0\n"
TWO = (
    "case 1 (clock stopped low in reset): ready unknown at 41000 ns\n"
    "case 2 (clock stopped high in reset): gate_en unknown at 41000 ns\n"
    "reset test: 7 cases, 8 outputs each\nunknown_outputs = 2\n"
)


def test_clean_log():
    assert seq_reset.parse_log(CLEAN) == 0


def test_offences_are_counted():
    assert seq_reset.parse_log(TWO) == 2


@pytest.mark.parametrize("text", [
    "",
    "reset test: 7 cases, 8 outputs each\n",
    "unknown_outputs = 0\n",
    CLEAN + CLEAN,
    CLEAN.replace("= 0", "= x"),
    TWO.replace("= 2", "= 1"),
    CLEAN + "case 3 did not finish\n",
])
def test_garbled_log_fails(text):
    with pytest.raises(seq_reset.ResetError):
        seq_reset.parse_log(text)


def test_reset_test_on_the_rtl():
    result = subprocess.run([sys.executable, ROOT / "bench/seq_reset.py"], capture_output=True, text=True,
                            env={"PATH": "/usr/local/bin:/usr/bin:/bin"})
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip().splitlines()[-1] == "unknown_outputs = 0"


def test_reset_test_catches_an_unreset_output(tmp_path):
    # The sequencer with READY left out of its reset
    source = (ROOT / "rtl/sequencer.sv").read_text()
    assert source.count("ready   <= 1'b0;") == 1
    broken = tmp_path / "sequencer.sv"
    broken.write_text(source.replace("ready   <= 1'b0;", ""))
    image = tmp_path / "reset_test.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_test", "-o", image, ROOT / "tb/reset_test.sv", broken,
                    ROOT / "rtl/clock_gate.sv"], check=True)
    output = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, check=True).stdout
    assert seq_reset.parse_log(output) > 0


def test_missing_icarus_fails():
    result = subprocess.run([sys.executable, ROOT / "bench/seq_reset.py"], capture_output=True, text=True,
                            env={"PATH": "/nonexistent"})
    assert result.returncode != 0
    assert "unknown_outputs" not in result.stdout
