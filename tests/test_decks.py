import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import decks  # noqa: E402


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
