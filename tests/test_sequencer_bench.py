import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb/cocotb"))

import model.sequencer as cycle_model  # noqa: E402
import rules  # noqa: E402
import run  # noqa: E402
from model.sequencer import CONNECT, Sequencer  # noqa: E402


# TRACES FROM THE CYCLE MODEL
def trace(sequencer, pd_levels, comparator, reset_levels=None):
    """Rules fed from the cycle model, with vpp_ok from comparator(outputs, state, cycles in state).

    Each PD and RST_N level acts on the always-on part before the sample, as an action between edges does.
    """
    checker = rules.Rules()
    pulses, last, run_length, rises = 1, None, 0, 0
    reset_levels = reset_levels or [1] * len(pd_levels)
    for pd, rst_n in zip(pd_levels, reset_levels):
        asleep = sequencer.sleep
        sequencer.settle(bool(pd), bool(rst_n))
        rises += int(sequencer.sleep and not asleep)
        outputs = sequencer.outputs
        run_length = run_length + 1 if sequencer.state == last else 0
        last = sequencer.state
        vpp_ok = int(comparator(outputs, sequencer.state, run_length))
        levels = {name: int(getattr(outputs, name)) for name in rules.OUTPUTS}
        checker.sample(rules.Sample(levels=levels, pd=pd, vpp_ok=vpp_ok, rst_n=rst_n, timeout=int(outputs.timeout),
                                    gclk_pulses=pulses, sleep=int(sequencer.sleep), pg=int(sequencer.pg),
                                    sleep_rises=rises))
        pulses = int(sequencer.gate_enable(bool(pd), bool(rst_n)))
        asleep = sequencer.sleep
        sequencer.clock(bool(pd), bool(vpp_ok), bool(rst_n))
        rises = int(sequencer.sleep and not asleep)
    return checker


def healthy(outputs, state, cycles):
    """Rail rises in RAMP, dips for 6 cycles after the charge share, then holds."""
    if not (outputs.bias_en and outputs.div_en) or not outputs.pump_en:
        return False
    return not (state == CONNECT and cycles < 6)


def wake_and_power_down(extra_pd=()):
    return [1] * 5 + [0] * 150 + list(extra_pd) + [0] * 20 + [1] * 30


def test_healthy_wake_passes_every_rule():
    checker = trace(Sequencer(), wake_and_power_down(), healthy)
    assert checker.failures == {}
    for rule in ("transition", "settle_cycles", "discharge_cycles", "connect_cycles", "ready_high_cycles",
                 "ready_proof", "drain_cycles", "gate_first", "clock_gated", "clock_runs", "wake_needs_pd_low",
                 "sleep_entry", "sleep_at_rest", "sleep_clears", "clock_shut_in_sleep", "clock_forced_open",
                 "power_good", "isolation"):
        assert rule in checker.checks


def test_sleep_pulses_and_resets_pass_every_rule():
    # PD pulses of 1 to 3 cycles from sleep, RST_N in sleep and while the rail starts, then a wake
    segments = [(1, 1, 6), (0, 1, 1), (1, 1, 20), (0, 1, 2), (1, 1, 20), (0, 1, 3), (1, 1, 30),
                (1, 0, 3), (1, 1, 10), (0, 1, 1), (0, 0, 3), (0, 1, 200), (1, 1, 30)]
    pd = [level for level, _, cycles in segments for _ in range(cycles)]
    reset = [level for _, level, cycles in segments for _ in range(cycles)]
    checker = trace(Sequencer(), pd, healthy, reset)
    assert checker.failures == {}
    assert {"reset_clears_outputs", "sleep_entry", "ready_proof"} <= checker.checks

    # TIMEOUT, cleared by PD into sleep
    checker = trace(Sequencer(), [1] * 5 + [0] * 300 + [1] * 20, lambda outputs, state, cycles: False)
    assert checker.failures == {}
    assert {"timeout_count", "timeout_held", "sleep_entry"} <= checker.checks


def test_idle_from_the_present_state_is_caught(monkeypatch):
    # Design review RB3: the edge that enters OFF is the last, so idle from the present state never rises.
    original = Sequencer._clock_logic

    def present_idle(self, pd, vpp_ok):
        idle = self.state == cycle_model.OFF and not self.registers.timeout and self.pd_sync == [True, True]
        original(self, pd, vpp_ok)
        self.idle = idle

    monkeypatch.setattr(Sequencer, "_clock_logic", present_idle)
    failures = trace(Sequencer(), wake_and_power_down(), healthy).failures
    assert "sleep_at_rest" in failures


def test_sleep_out_of_rest_is_caught(monkeypatch):
    # idle that ignores the synchroniser sleeps on a PD pulse the logic has already taken in
    original = Sequencer._clock_logic

    def early_idle(self, pd, vpp_ok):
        original(self, pd, vpp_ok)
        self.idle = self.state == cycle_model.OFF and not self.registers.timeout

    monkeypatch.setattr(Sequencer, "_clock_logic", early_idle)
    failures = trace(Sequencer(), [1] * 6 + [0] * 3 + [1] * 20, healthy).failures
    assert "sleep_entry" in failures


def test_early_power_good_is_caught(monkeypatch):
    # pg on the first gated edge lets the logic out of reset one edge early
    original = Sequencer.clock

    def early(self, pd, vpp_ok, rst_n=True):
        outputs = original(self, pd, vpp_ok, rst_n)
        if self.pg_first and not self.sleep:
            self.pg = True
        return outputs

    monkeypatch.setattr(Sequencer, "clock", early)
    failures = trace(Sequencer(), wake_and_power_down(), healthy).failures
    assert "power_good" in failures


def test_output_and_clock_in_sleep_are_caught():
    off = dict(zip(rules.OUTPUTS, rules.PATTERNS["OFF"]))
    on = dict(zip(rules.OUTPUTS, rules.PATTERNS["ON"]))
    checker = rules.Rules()
    # Out of reset with PD high the logic held in reset rests, so sleep sets before any gated edge
    checker.sample(rules.Sample(levels=off, pd=1, vpp_ok=0, gclk_pulses=0, sleep=1, pg=0, sleep_rises=1))
    checker.sample(rules.Sample(levels=off, pd=1, vpp_ok=0, gclk_pulses=0, sleep=1, pg=0))
    assert checker.failures == {}
    checker.sample(rules.Sample(levels=off, pd=1, vpp_ok=0, gclk_pulses=0, sleep=1, pg=0, sleep_pulses=1))
    checker.sample(rules.Sample(levels=off, pd=1, vpp_ok=0, gclk_pulses=1, sleep=1, pg=0))
    checker.sample(rules.Sample(levels=on, pd=1, vpp_ok=0, gclk_pulses=0, sleep=1, pg=0))
    checker.sample(rules.Sample(levels=off, pd=0, vpp_ok=0, gclk_pulses=0, sleep=1, pg=0))
    assert {"no_clock_in_sleep", "clock_shut_in_sleep", "isolation", "sleep_clears"} <= set(checker.failures)


def test_no_sleep_while_held_in_reset_is_caught():
    off = dict(zip(rules.OUTPUTS, rules.PATTERNS["OFF"]))
    checker = rules.Rules()
    for _ in range(3):
        checker.sample(rules.Sample(levels=off, pd=1, vpp_ok=0, gclk_pulses=0, sleep=0, pg=0))
    assert "sleep_at_rest" in checker.failures


def test_unknown_logic_with_pg_high_is_caught():
    checker = rules.Rules()
    off = dict(zip(rules.OUTPUTS, rules.PATTERNS["OFF"]))
    checker.sample(rules.Sample(levels=off, pd=0, vpp_ok=0, logic_known=False))
    assert "logic_reset_before_use" in checker.failures


def test_stuck_high_comparator_times_out_within_the_rules():
    checker = trace(Sequencer(), [1] * 5 + [0] * 300 + [1] * 10, lambda outputs, state, cycles: outputs.bias_en)
    assert checker.failures == {}
    assert "timeout_count" in checker.checks


@pytest.mark.parametrize("name, value, rule", [
    ("SETTLE_CYCLES", 17, "settle_cycles"),
    ("SETTLE_CYCLES", 15, "settle_cycles"),
    ("DRAIN_CYCLES", 9, "drain_cycles"),
    ("DRAIN_CYCLES", 7, "gate_first"),
    ("CONNECT_CYCLES", 31, "connect_cycles"),
    ("CONNECT_CYCLES", 33, "ready_not_late"),
])
def test_count_one_off_is_caught(monkeypatch, name, value, rule):
    monkeypatch.setattr(cycle_model, name, value)
    checker = trace(Sequencer(), wake_and_power_down(), healthy)
    assert rule in checker.failures


@pytest.mark.parametrize("value, rule", [(7, "ready_high_cycles"), (9, "ready_not_late")])
def test_high_count_one_off_is_caught(monkeypatch, value, rule):
    # The rail recovers late in CONNECT, so the run of highs sets the moment of READY.
    def late(outputs, state, cycles):
        return healthy(outputs, state, cycles) and not (state == CONNECT and cycles < 30)

    assert trace(Sequencer(), wake_and_power_down(), late).failures == {}
    monkeypatch.setattr(cycle_model, "HIGH_CYCLES", value)
    assert rule in trace(Sequencer(), wake_and_power_down(), late).failures


def test_one_cycle_pd_lost_in_the_synchroniser_is_caught(monkeypatch):
    # Clock gate that looks at the last synchroniser stage only
    def last_stage_only(self, pd):
        pd_s = self.pd_sync[1]
        if self.state == cycle_model.ON:
            return not (not pd and not pd_s)
        if self.state == cycle_model.OFF:
            return not ((not pd and not pd_s) if self.outputs.timeout else (pd and pd_s))
        return True

    assert trace(Sequencer(), wake_and_power_down([1]), healthy).failures == {}
    monkeypatch.setattr(Sequencer, "clock_enable", last_stage_only)
    failures = trace(Sequencer(), wake_and_power_down([1]), healthy).failures
    assert {"clock_runs", "pd_acknowledge"} <= set(failures)


def test_ready_without_proof_is_caught():
    # A stuck-high comparator with the proof skipped reaches ON.
    sequencer = Sequencer()
    original = sequencer._next

    def skip_proof(pd_s, ok_s):
        sequencer.rise_seen = True
        return original(pd_s, ok_s)

    sequencer._next = skip_proof
    failures = trace(sequencer, wake_and_power_down(), lambda outputs, state, cycles: outputs.bias_en).failures
    assert "ready_proof" in failures


def test_unknown_output_is_a_failure():
    checker = rules.Rules()
    levels = {name: "0" for name in rules.OUTPUTS}
    levels["ready"] = "x"
    checker.sample(rules.Sample(levels=levels, pd=1, vpp_ok=0))
    assert "outputs_known" in checker.failures


def test_rail_rule_reads_vpp_and_gate():
    checker = rules.Rules()
    levels = dict(zip(rules.OUTPUTS, rules.PATTERNS["ON"]))
    checker.sample(rules.Sample(levels=levels, pd=0, vpp_ok=1, vpp=2.45, gate=2.44))
    assert "ready_rail" not in checker.failures
    checker.sample(rules.Sample(levels=levels, pd=0, vpp_ok=1, vpp=2.25, gate=2.25, gclk_pulses=0))
    assert "ready_rail" in checker.failures


# RESULT FILES
def write_records(path, cases, complete):
    lines = [json.dumps({"case": name, "checks": 20, "failed": failed, "messages": ["m"] * len(failed)})
             for name, failed in cases]
    lines += [json.dumps({"test": name, "complete": True}) for name in complete]
    path.write_text("\n".join(lines) + "\n")


def test_failures_add_up_over_cases(tmp_path):
    record = tmp_path / "records.jsonl"
    write_records(record, [("a", []), ("b", ["settle_cycles", "drain_cycles"]), ("c", ["ready_rail"])], ["t1", "t2"])
    cases, complete = run.read_records(record)
    assert run.failures({"t1", "t2"}, cases, complete, ("t1", "t2"), listed={}) == (3, 0)
    assert run.failures({"t1", "t2"}, cases[:1], complete, ("t1", "t2"), listed={}) == (0, 0)


def test_notes_are_kept_and_optional(tmp_path):
    record = tmp_path / "records.jsonl"
    record.write_text(json.dumps({"case": "a", "checks": 3, "failed": [], "messages": [],
                                  "notes": ["PD release to SETTLE 5 edges"]}) + "\n"
                      + json.dumps({"case": "b", "checks": 3, "failed": [], "messages": []}) + "\n")
    cases, _ = run.read_records(record)
    assert [case["notes"] for case in cases] == [["PD release to SETTLE 5 edges"], []]


def test_listed_miss_counts_apart(tmp_path):
    record = tmp_path / "records.jsonl"
    write_records(record, [("a", ["settle_cycles"]), ("b", ["ready_rail", "pd_acknowledge"])], ["t1"])
    cases, complete = run.read_records(record)
    assert run.failures({"t1"}, cases, complete, ("t1",), listed={"b": "reason"}) == (1, 1)
    assert run.failures({"t1"}, cases, complete, ("t1",), listed={"a": "reason"}) == (2, 1)


def test_listed_miss_that_passes_is_a_failure(tmp_path):
    record = tmp_path / "records.jsonl"
    write_records(record, [("a", []), ("b", ["ready_rail"])], ["t1"])
    cases, complete = run.read_records(record)
    assert run.failures({"t1"}, cases, complete, ("t1",), listed={"a": "reason"}) == (2, 0)


def test_test_that_did_not_finish_fails(tmp_path):
    record = tmp_path / "records.jsonl"
    write_records(record, [("a", [])], ["t1"])
    cases, complete = run.read_records(record)
    with pytest.raises(run.BenchError, match="t2"):
        run.failures({"t1", "t2"}, cases, complete, ("t1", "t2"))
    with pytest.raises(run.BenchError, match="t2"):
        run.failures({"t1"}, cases, complete | {"t2"}, ("t1", "t2"))


def test_missing_or_garbled_files_fail(tmp_path):
    with pytest.raises(run.BenchError):
        run.read_records(tmp_path / "none.jsonl")
    garbled = tmp_path / "garbled.jsonl"
    garbled.write_text('{"case": "a", "checks": 3}\n')
    with pytest.raises(run.BenchError):
        run.read_records(garbled)
    with pytest.raises(run.BenchError):
        run.read_results(tmp_path / "none.xml")
    bad_xml = tmp_path / "results.xml"
    bad_xml.write_text("<testsuites><testcase name='t1'>")
    with pytest.raises(run.BenchError):
        run.read_results(bad_xml)
    with pytest.raises(run.BenchError, match="no case records"):
        run.failures({"t1"}, [], {"t1"}, ("t1",))
