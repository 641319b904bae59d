import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import decks  # noqa: E402
import limited_run  # noqa: E402
import measure  # noqa: E402


# COMPOSE

def test_compose_puts_corner_supply_last():
    deck = decks.compose("bench/model_gate.sp", "/h.spice", "/n.spice", 1.08, {"tedge": "1u"})
    lines = deck.splitlines()
    assert lines[0].startswith("* Huarail gate path")
    assert lines[1] == ".include /h.spice" and lines[2] == ".include /n.spice"
    assert lines[-2] == ".param vdd=1.08 tedge=1u" and lines[-1] == ".end"
    assert deck.count("\n.end") == 1


def test_compose_inlines_root_includes():
    deck = decks.compose("bench/wake.sp", "/h.spice", "/n.spice", 1.2, {})
    assert "$ROOT" not in deck
    assert ".subckt huarail" in deck and str(ROOT / "build/rtl/sequencer.vvp") in deck


def test_model_card_files_are_linked_in_lower_case(tmp_path):
    deck = decks.compose("bench/wake.sp", "/h.spice", "/n.spice", 1.2, {})
    linked = decks.link_root_files(deck, tmp_path)
    assert str(ROOT / "build/rtl/sequencer.vvp") not in linked
    assert 'sim_args=["build_rtl_sequencer.vvp"]' in linked
    link = tmp_path / "build_rtl_sequencer.vvp"
    assert link.is_symlink() and Path(link.readlink()) == ROOT / "build/rtl/sequencer.vvp"
    assert linked.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]


def test_included_files_keep_their_path(tmp_path):
    text = f".include {ROOT}/Mixed/Case.spice\nx1 a b {ROOT}/Mixed/Case.bin\n"
    lines = decks.link_root_files(text, tmp_path).splitlines()
    assert lines[0] == f".include {ROOT}/Mixed/Case.spice"
    assert lines[1] == "x1 a b mixed_case.bin"


def test_missing_deck_fails():
    with pytest.raises(FileNotFoundError):
        decks.compose("bench/no_such_deck.sp", "/h.spice", "/n.spice", 1.2, {})


# HEADER PARAMETERS

def test_header_params_in_order_and_last_wins(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.option seed=3 reltol=1e-4\n.param vdd=1.2\n.PARAM vpp=2.5 iload=1u\n.param vdd=1.08\n")
    params = decks.header_params(header)
    assert params == {"vdd": "1.08", "vpp": "2.5", "iload": "1u"}
    assert list(params) == ["vdd", "vpp", "iload"]


def test_header_without_params_gives_none(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* typical\n.temp 27\n")
    assert decks.header_params(header) == {}


# LIMITED PSP103 INIT

KIT = "/kit/osdi"


def signoff_init(tmp_path, psp_lines):
    lines = ["set num_threads=1", f"osdi {KIT}/mosvar.osdi", *psp_lines, f"osdi {KIT}/psp103_nqs.osdi",
             f"osdi {KIT}/r3_cmc.osdi"]
    path = tmp_path / ".spiceinit"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_limited_init_replaces_only_the_kit_psp103(tmp_path, monkeypatch):
    built = tmp_path / "psp103.osdi"
    built.write_text("")
    monkeypatch.setattr(decks, "LIMITED_PSP103", built)
    lines = decks.limited_init(signoff_init(tmp_path, [f"osdi {KIT}/psp103.osdi"])).splitlines()
    assert lines == ["set num_threads=1", f"osdi {KIT}/mosvar.osdi", f"osdi {built}", f"osdi {KIT}/psp103_nqs.osdi",
                     f"osdi {KIT}/r3_cmc.osdi"]


@pytest.mark.parametrize("psp_lines", [[], [f"osdi {KIT}/psp103.osdi", f"osdi {KIT}/psp103.osdi"]])
def test_limited_init_needs_exactly_one_kit_psp103(tmp_path, monkeypatch, psp_lines):
    built = tmp_path / "psp103.osdi"
    built.write_text("")
    monkeypatch.setattr(decks, "LIMITED_PSP103", built)
    with pytest.raises(decks.RunError):
        decks.limited_init(signoff_init(tmp_path, psp_lines))


def test_limited_init_needs_the_build(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "LIMITED_PSP103", ROOT / "build/psp103/no_such.osdi")
    with pytest.raises(decks.RunError):
        decks.limited_init(signoff_init(tmp_path, [f"osdi {KIT}/psp103.osdi"]))


# LIMITED RUNS

VDD = 1.2


def powerdown_file(folder, stop=300e-6):
    """PD high from power-up, released at 210 us, READY at 214 us, PD high again at 220 us.

    The clock starts at 209.5 us, and the macro draws its wake current from 210.1 us, as the sequencer
    answers after its synchroniser.
    """
    time = np.linspace(0, stop, 30001)
    pd = np.interp(time, [0, 0.2e-6, 210e-6, 210.01e-6, 220e-6, 220.01e-6], [0, VDD, VDD, 0, 0, VDD])
    ready = np.interp(time, [0, 214e-6, 214.01e-6, 220.2e-6, 220.21e-6], [0, 0, VDD, VDD, 0])
    supply = np.select([time < 110e-6, time < 210.1e-6, time < 224e-6], [30e-9, 25e-9, 5e-6], 40e-9)
    sequencer = np.select([time < 210.1e-6, time < 224e-6], [1500e-9, 1e-6], 90e-9)
    clk = np.where((time >= 209.5e-6) & (time < 221.6e-6) & ((time - 209.5e-6) % 50e-9 < 25e-9), VDD, 0.0)
    columns = {"pd": pd, "clk": clk, "ready": ready, "vpp": np.where(time < 210e-6, 0.8, 2.4), "tap": np.zeros_like(time),
               "i(vdd)": -supply, "i(vddseq)": -sequencer}
    rows = np.column_stack([time, *columns.values()])
    path = Path(folder) / "powerdown.txt"
    path.write_text("time " + " ".join(columns) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows))
    return path


def test_every_limited_bench_has_a_deck_and_a_measurement():
    for bench in limited_run.BENCHES:
        assert (ROOT / f"bench/{bench}.sp").is_file()
        assert bench in measure.BENCHES


def test_limited_powerdown_figures_take_the_windows(tmp_path):
    powerdown_file(tmp_path)
    figures = limited_run.figures("powerdown", tmp_path, VDD, settle=4e-6, window=100e-6)
    assert figures["ivdd_rest_na"] == pytest.approx(25, rel=1e-3)
    assert figures["ivdd_settle_na"] == pytest.approx(5, rel=1e-2)
    assert figures["iseq_rest_na"] == pytest.approx(1500, rel=1e-3)
    assert figures["iseq_after_wake_na"] == pytest.approx(90, rel=1e-3)
    assert figures["iseq_pd_na"] == pytest.approx(1500, rel=1e-3)
    assert figures["simulated_us"] == pytest.approx(300)


def test_limited_powerdown_with_too_long_windows_fails(tmp_path):
    powerdown_file(tmp_path)
    with pytest.raises(measure.MeasureError):
        limited_run.figures("powerdown", tmp_path, VDD, settle=4e-6, window=110e-6)


def test_limited_run_without_waveforms_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        limited_run.figures("wake_late_clock", tmp_path, VDD)


def test_limited_run_with_garbled_waveforms_fails(tmp_path):
    powerdown_file(tmp_path).write_text("time pd clk ready vpp tap i(vdd) i(vddseq)\n0 0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 x 0\n")
    with pytest.raises(measure.MeasureError):
        limited_run.figures("powerdown", tmp_path, VDD)


def test_limited_run_outside_signoff_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "bench/limited_run.py"), "powerdown"], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1 and "not set: SIGNOFF_HEADER" in result.stderr
