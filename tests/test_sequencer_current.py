import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import sequencer_current  # noqa: E402
from decks import RunError  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 1.2
PERIOD = 50e-9
STOP, RESTART = 1e-6, 21e-6          # CLK stopped in sleep
WAKE, READY, DOWN, END = 22.0375e-6, 25.0e-6, 26.0375e-6, 27.2e-6


def level(time, points):
    """Piecewise-linear wave through (time, value) points, flat outside them."""
    at, value = zip(*points)
    return np.interp(time, at, value)


def waves(timeout=False, drain_sleep=True, timeout_sleep=True, dips=(), drop=0.0, grid=0.5e-9):
    time = np.arange(0, END, grid)
    running = (time < STOP) | (time >= RESTART)
    clk = np.where(running & ((time % PERIOD) < PERIOD / 2), VDD, 0.0)

    if timeout:
        pd = level(time, [(0, 0), (0.5375e-6, 0), (0.5385e-6, VDD), (WAKE, VDD), (WAKE + 1e-9, 0),
                          (DOWN, 0), (DOWN + 1e-9, VDD)])
        tout = level(time, [(0.3e-6, 0), (0.301e-6, VDD), (0.65e-6, VDD), (0.651e-6, 0)])
        first_sleep = 0.65e-6 if timeout_sleep else 0.5375e-6 + 10 * PERIOD
    else:
        pd = level(time, [(0, VDD), (WAKE, VDD), (WAKE + 1e-9, 0), (DOWN, 0), (DOWN + 1e-9, VDD)])
        tout = np.zeros_like(time)
        first_sleep = 0.5e-6
    sleep = level(time, [(first_sleep, 0), (first_sleep + 1e-9, VDD), (WAKE + 0.5e-9, VDD), (WAKE + 1.5e-9, 0)])
    if drain_sleep:
        sleep = np.maximum(sleep, level(time, [(DOWN + 0.55e-6, 0), (DOWN + 0.551e-6, VDD)]))
    ready = level(time, [(READY, 0), (READY + 1e-9, VDD), (DOWN + 0.1e-6, VDD), (DOWN + 0.101e-6, 0)])

    # Rail: 0.1 V at rest, a 100 ns ramp to VDD less the drop, a dip of each listed height 2 ns after
    # the listed edge time, and back to rest after the drain.
    top = VDD - drop
    vddsw = level(time, [(WAKE, 0.1), (WAKE + 100e-9, top), (DOWN + 0.6e-6, top), (DOWN + 0.7e-6, 0.1)])
    for edge, height in dips:
        vddsw -= level(time, [(edge, 0), (edge + 2e-9, height), (edge + 4e-9, 0)])

    # Supply current: 100 nA then 102 nA at rest, 300 nA in sleep with CLK running, 20 uA in the
    # wake, 0.3 uA in ON
    current = level(time, [(0, 100e-9), (16e-6 - 1e-9, 100e-9), (16e-6, 102e-9), (RESTART, 102e-9),
                           (RESTART + 1e-9, 300e-9), (WAKE, 300e-9), (WAKE + 1e-9, 20e-6), (READY, 20e-6),
                           (READY + 1e-9, 0.3e-6), (DOWN, 0.3e-6), (DOWN + 1e-9, 5e-6)])
    columns = {"clk": clk, "pd": pd, "ready": ready, "timeout": tout, "vddsw": vddsw, "sleep": sleep,
               "i(vddseq)": -current}
    return time, columns


def figures(**options):
    time, columns = waves(**options)
    return sequencer_current.figures(time, columns, VDD, window=5e-6)


# KNOWN ANSWERS

def test_currents_and_times():
    result = figures()
    assert result["iseq_sleep_na"] == pytest.approx(102, abs=0.01)
    assert result["iseq_sleep_change_na"] == pytest.approx(2, abs=0.01)
    assert result["vddsw_rest_v"] == pytest.approx(0.1)
    assert result["iseq_sleep_clock_na"] == pytest.approx(300, abs=0.01)
    assert result["iseq_on_ua"] == pytest.approx(0.3, abs=1e-4)
    assert result["ready_us"] == pytest.approx((READY - WAKE) * 1e6, abs=1e-3)
    assert result["rail_rise_ns"] == pytest.approx(100 * (0.9 * VDD - 0.1) / (VDD - 0.1) - 0.5, abs=0.1)
    assert result["iseq_wake_ua"] == pytest.approx(20, rel=1e-3)
    assert result["timeout_max_v"] == pytest.approx(0)
    assert result["ready_off_max_v"] == pytest.approx(0)
    assert result["sleep_after_drain"] == 1
    assert "sleep_after_timeout" not in result


def test_header_drop():
    assert figures(drop=0.015)["rail_drop_mv"] == pytest.approx(15, abs=0.1)


@pytest.mark.parametrize("big", [0, 1])
def test_droop_is_the_largest_dip_in_either_order(big):
    edges = [WAKE + 0.5e-6 + PERIOD / 2 * index for index in (10, 40)]
    heights = [0.024, 0.024]
    heights[big] = 0.06
    result = figures(dips=list(zip(edges, heights)))
    assert result["rail_droop_pct"] == pytest.approx(5, abs=0.05)


def test_dip_before_the_rail_is_up_is_not_droop():
    result = figures(dips=[(WAKE + 30e-9, 0.3), (WAKE + 1e-6, 0.024)])
    assert result["rail_droop_pct"] == pytest.approx(2, abs=0.05)


# SLEEP ENTERED

def test_sleep_after_timeout():
    assert figures(timeout=True)["sleep_after_timeout"] == 1
    assert figures(timeout=True, timeout_sleep=False)["sleep_after_timeout"] == 0


def test_no_sleep_after_drain():
    assert figures(drain_sleep=False)["sleep_after_drain"] == 0


# SHORTER RUNS

def cut(end):
    time, columns = waves()
    keep = time < end
    return time[keep], {name: wave[keep] for name, wave in columns.items()}


def test_run_ending_in_sleep_has_sleep_figures_only():
    result = sequencer_current.figures(*cut(WAKE - 10e-9), VDD, window=5e-6)
    assert sorted(result) == ["iseq_sleep_change_na", "iseq_sleep_clock_na", "iseq_sleep_na", "vddsw_rest_v"]
    assert result["iseq_sleep_na"] == pytest.approx(102, abs=0.01)


def test_run_ending_after_ready_has_no_on_figures():
    result = sequencer_current.figures(*cut(READY + 0.3e-6), VDD, window=5e-6)
    assert result["ready_us"] == pytest.approx((READY - WAKE) * 1e6, abs=1e-3)
    assert "iseq_on_ua" not in result and "sleep_after_drain" not in result


# BAD INPUT

def test_rest_too_short_fails():
    time, columns = waves()
    with pytest.raises(MeasureError, match="holds no two"):
        sequencer_current.figures(time, columns, VDD, window=12e-6)


def test_awake_rest_fails():
    time, columns = waves()
    columns["sleep"] = np.where((time > 10e-6) & (time < 12e-6), 0.0, columns["sleep"])
    with pytest.raises(MeasureError, match="not asleep through the rest"):
        sequencer_current.figures(time, columns, VDD, window=5e-6)


def test_run_cut_short_after_pd_rises_fails():
    with pytest.raises(MeasureError, match="before sleep is judged"):
        sequencer_current.figures(*cut(DOWN + 0.3e-6), VDD)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        sequencer_current.main(["--file", str(tmp_path / "none.txt"), "--vdd", "1.2"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sequencer_current.txt"
    path.write_text("time clk pd ready timeout vddsw sleep i(vddseq)\n0 0 0 0 0 0 0 x\n1e-9 0 0 0 0 0 0 0\n")
    with pytest.raises(MeasureError, match="unreadable"):
        sequencer_current.main(["--file", str(path), "--vdd", "1.2"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "sequencer_current.txt"
    path.write_text("time clk pd ready timeout vddsw i(vddseq)\n0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0\n")
    with pytest.raises(MeasureError, match="no column sleep"):
        sequencer_current.main(["--file", str(path), "--vdd", "1.2"])



def test_run_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SPICE_USERINIT_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(RunError, match="not set"):
        sequencer_current.main(["--run"])
