import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import measure  # noqa: E402

VDD = 1.2


def write(path, time, columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows) + "\n")
    return path


def step(time, at, low, high, width=1e-9):
    return low + (high - low) * np.clip((time - at) / width, 0, 1)


# CROSSINGS

def test_crossing_is_interpolated():
    time = np.array([0.0, 1.0, 2.0])
    assert measure.crossings(time, np.array([0.0, 1.0, 0.0]), 0.25, "rise") == pytest.approx([0.25])
    assert measure.crossings(time, np.array([0.0, 1.0, 0.0]), 0.25, "fall") == pytest.approx([1.75])


def test_crossing_rejects_unknown_edge():
    with pytest.raises(ValueError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1, "both")


# WAKE

def wake_waves(release, gate_at, gate_rise, final=2.5):
    time = np.linspace(0, 20e-6, 20001)
    pd = step(time, release, VDD, 0)
    gate = final * np.clip((time - gate_at) / gate_rise, 0, 1)
    ready = step(time, gate_at + 3e-6, 0, VDD)
    vpp = np.where(time > 1e-6, 2.9, 0.0)
    return time, {"pd": pd, "gate": gate, "vpp": vpp, "ready": ready}


def test_wake_known_answer():
    time, waves = wake_waves(release=1e-6, gate_at=3e-6, gate_rise=1e-6)
    figures = measure.wake(time, waves, VDD)
    assert figures["wake_time_us"] == pytest.approx(2.9, abs=0.01)
    assert figures["gate_final_v"] == pytest.approx(2.5)
    assert figures["ready_time_us"] == pytest.approx(5.0, abs=0.01)
    assert figures["vpp_peak_v"] == pytest.approx(2.9)


def test_wake_counts_from_release_not_from_zero():
    early = measure.wake(*wake_waves(release=1e-6, gate_at=3e-6, gate_rise=1e-6), VDD)
    late = measure.wake(*wake_waves(release=2e-6, gate_at=3e-6, gate_rise=1e-6), VDD)
    assert early["wake_time_us"] - late["wake_time_us"] == pytest.approx(1.0, abs=0.01)


def test_wake_without_gate_fails():
    time, waves = wake_waves(release=1e-6, gate_at=3e-6, gate_rise=1e-6)
    waves["gate"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.wake(time, waves, VDD)


# WAKE WITH A LATE CLOCK

def late_clock_waves(reset=0.3e-6, release=1e-6, clock=3e-6, gate_at=6e-6, final=2.5):
    time = np.linspace(0, 16e-6, 16001)
    rst_n = step(time, reset, 0, VDD)
    pd = step(time, 0.2e-6, 0, VDD) - step(time, release, 0, VDD)
    phase = (time - clock) % 50e-9
    clk = np.where((time >= clock) & (phase < 25e-9), VDD, 0.0)
    gate = final * np.clip((time - gate_at) / 1e-6, 0, 1)
    ready = step(time, gate_at + 2e-6, 0, VDD)
    vpp = np.where(time > gate_at - 1e-6, 2.7, 0.4)
    return time, {"pd": pd, "rst_n": rst_n, "clk": clk, "gate": gate, "vpp": vpp, "ready": ready}


def test_wake_late_clock_known_answer():
    figures = measure.wake_late_clock(*late_clock_waves(), VDD)
    assert figures["wake_time_us"] == pytest.approx(3.9, abs=0.01)
    assert figures["ready_time_us"] == pytest.approx(5.0, abs=0.01)
    assert figures["clock_delay_us"] == pytest.approx(2.0, abs=0.01)
    assert figures["gate_final_v"] == pytest.approx(2.5)
    assert figures["vpp_peak_v"] == pytest.approx(2.7)


def test_wake_late_clock_counts_from_the_clock_not_the_release():
    early = measure.wake_late_clock(*late_clock_waves(clock=2e-6), VDD)
    late = measure.wake_late_clock(*late_clock_waves(clock=4e-6), VDD)
    assert early["wake_time_us"] - late["wake_time_us"] == pytest.approx(2.0, abs=0.01)
    assert late["clock_delay_us"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("timing", [{"clock": 0.8e-6}, {"reset": 3.5e-6}])
def test_wake_late_clock_needs_the_clock_last(timing):
    with pytest.raises(measure.MeasureError):
        measure.wake_late_clock(*late_clock_waves(**timing), VDD)


def test_wake_late_clock_without_clock_fails():
    time, waves = late_clock_waves()
    waves["clk"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.wake_late_clock(time, waves, VDD)


def test_wake_late_clock_command(tmp_path, capsys):
    time, waves = late_clock_waves()
    path = write(tmp_path / "wake_late_clock.txt", time, waves)
    assert measure.main(["wake_late_clock", "--file", str(path), "--vdd", "1.2"]) == 0
    assert "wake_time_us = 3.8995\n" in capsys.readouterr().out
    del waves["rst_n"]
    path = write(tmp_path / "wake_late_clock.txt", time, waves)
    assert measure.main(["wake_late_clock", "--file", str(path), "--vdd", "1.2"]) == 1


def test_wake_late_clock_garbled_file_fails(tmp_path):
    path = tmp_path / "wake_late_clock.txt"
    path.write_text("time pd rst_n clk gate vpp ready\n0 0 0 0 0 0 0\n1e-9 0 0 0 nan? 0 0\n")
    assert measure.main(["wake_late_clock", "--file", str(path), "--vdd", "1.2"]) == 1


# HOLD

def hold_waves(burst_starts, current_before, current_after, change_at):
    time = np.linspace(0, 80e-6, 80001)
    pd = step(time, 1e-6, VDD, 0)
    ready = step(time, 5e-6, 0, VDD)
    vpp_ok = np.full_like(time, VDD)
    for start in burst_starts:
        vpp_ok = np.minimum(vpp_ok, np.where((time > start) & (time < start + 0.3e-6), 0.0, VDD))
    vpp = 2.45 + 0.02 * np.sin(time * 2e5)
    vpp[time < 5e-6] = 2.9
    vpp[(time > 30e-6) & (time < 30.01e-6)] = 2.31
    supply = np.where(time < change_at, current_before, current_after)
    return time, {"pd": pd, "ready": ready, "vpp_ok": vpp_ok, "vpp": vpp,
                  "i(vdd)": -0.75 * supply, "i(vddseq)": -0.25 * supply}


def test_hold_averages_between_first_and_third_burst():
    time, waves = hold_waves([2e-6, 10e-6, 30e-6, 50e-6, 70e-6], 2e-6, 4e-6, change_at=30e-6)
    figures = measure.hold(time, waves, VDD)
    assert figures["hold_cycles"] == 2
    assert figures["ivdd_hold_ua"] == pytest.approx((2 * 20 + 4 * 20) / 40, rel=2e-3)
    assert figures["vpp_min_v"] == pytest.approx(2.31)
    assert figures["vpp_max_v"] == pytest.approx(2.47, abs=1e-3)
    assert figures["ready_time_us"] == pytest.approx(4.0, abs=0.01)


def test_hold_current_in_both_orders():
    low_first = measure.hold(*hold_waves([10e-6, 30e-6, 50e-6], 1e-6, 3e-6, change_at=30e-6), VDD)
    high_first = measure.hold(*hold_waves([10e-6, 30e-6, 50e-6], 3e-6, 1e-6, change_at=30e-6), VDD)
    assert low_first["ivdd_hold_ua"] == pytest.approx(2.0, rel=2e-3)
    assert high_first["ivdd_hold_ua"] == pytest.approx(2.0, rel=2e-3)


def test_hold_with_too_few_bursts_gives_no_current():
    figures = measure.hold(*hold_waves([10e-6, 30e-6], 1e-6, 1e-6, change_at=0), VDD)
    assert figures["hold_cycles"] == 1
    assert "ivdd_hold_ua" not in figures


# POWER-DOWN

WINDOW = 2e-6
SETTLE = 4e-6


def powerdown_waves(rest_first, rest_last, after, release=10e-6, ready_at=14e-6, down=20e-6, clock=None):
    """PD high from power-up, a release with a wake, PD high again to 30 us.

    The macro answers the release 0.1 us late, as the sequencer does after its synchroniser. The clock
    runs from clock (default: the release) to 32 cycles after PD rises, and the sequencer draws 1 uA
    10 ns after its first edge.
    """
    clock = release if clock is None else clock
    time = np.linspace(0, 30e-6, 30001)
    pd = step(time, 0.1e-6, 0, VDD) - step(time, release, 0, VDD) + step(time, down, 0, VDD)
    running = (time >= clock) & (time < down + 1.6e-6)
    clk = np.where(running & ((time - clock) % 50e-9 < 25e-9), VDD, 0.0)
    awake = release + 0.1e-6
    supply = np.select(
        [time < 6e-6, time < 8e-6, time < awake, time < down, time < down + SETTLE],
        [80e-9, rest_first, rest_last, 5e-6, 300e-9],
        after,
    )
    sequencer = np.select([time < clock + 10e-9, time < down], [3e-9, 1e-6], 5e-9)
    vpp = np.select([time < awake, time < down], [0.85, 2.5], 2.45)
    tap = np.select([time < awake, time < down], [0.0, 0.7], 0.0)
    tap[(time > down) & (time < down + 0.3e-6)] = 0.62
    ready = step(time, ready_at, 0, VDD) - step(time, down + 0.2e-6, 0, VDD)
    return time, {"pd": pd, "clk": clk, "ready": ready, "vpp": vpp, "tap": tap, "i(vdd)": -supply,
                  "i(vddseq)": -sequencer}


def test_powerdown_known_answer():
    figures = measure.powerdown(*powerdown_waves(30e-9, 25e-9, 40e-9), VDD, SETTLE, WINDOW)
    assert figures["ivdd_pd_na"] == pytest.approx(40, rel=1e-3)
    assert figures["ivdd_rest_na"] == pytest.approx(25, rel=1e-3)
    assert figures["ivdd_settle_na"] == pytest.approx(5, rel=1e-2)
    assert figures["ivdd_after_wake_na"] == pytest.approx(40, rel=1e-3)
    assert figures["iseq_pd_na"] == pytest.approx(5, rel=1e-3)
    assert figures["iseq_rest_na"] == pytest.approx(3, rel=1e-3)
    assert figures["iseq_after_wake_na"] == pytest.approx(5, rel=1e-3)
    assert figures["vpp_rest_v"] == pytest.approx(0.85)
    assert figures["tap_pd_max_v"] == pytest.approx(0.62)


def test_powerdown_takes_the_worse_state_in_both_orders():
    after_worse = measure.powerdown(*powerdown_waves(25e-9, 25e-9, 40e-9), VDD, SETTLE, WINDOW)
    rest_worse = measure.powerdown(*powerdown_waves(40e-9, 40e-9, 25e-9), VDD, SETTLE, WINDOW)
    assert after_worse["ivdd_pd_na"] == pytest.approx(40, rel=1e-3)
    assert rest_worse["ivdd_pd_na"] == pytest.approx(40, rel=1e-3)
    assert rest_worse["ivdd_rest_na"] == pytest.approx(40, rel=1e-3)


def test_powerdown_settling_in_both_directions():
    falling = measure.powerdown(*powerdown_waves(30e-9, 25e-9, 10e-9), VDD, SETTLE, WINDOW)
    rising = measure.powerdown(*powerdown_waves(25e-9, 30e-9, 10e-9), VDD, SETTLE, WINDOW)
    assert falling["ivdd_settle_na"] == pytest.approx(5, rel=1e-2)
    assert rising["ivdd_settle_na"] == pytest.approx(5, rel=1e-2)
    assert rising["ivdd_rest_na"] == pytest.approx(30, rel=1e-3)


def test_powerdown_needs_a_finished_wake():
    time, waves = powerdown_waves(25e-9, 25e-9, 25e-9)
    waves["ready"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.powerdown(time, waves, VDD, SETTLE, WINDOW)
    with pytest.raises(measure.MeasureError):
        measure.powerdown(*powerdown_waves(25e-9, 25e-9, 25e-9, ready_at=22e-6, down=20e-6), VDD, SETTLE, WINDOW)


def test_powerdown_rest_ends_at_the_first_clock_edge():
    early = measure.powerdown(*powerdown_waves(25e-9, 25e-9, 40e-9, clock=9.5e-6), VDD, SETTLE, WINDOW)
    assert early["iseq_rest_na"] == pytest.approx(3, rel=1e-3)
    assert early["ivdd_rest_na"] == pytest.approx(25, rel=1e-3)


def test_powerdown_without_clock_fails():
    time, waves = powerdown_waves(25e-9, 25e-9, 25e-9)
    waves["clk"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.powerdown(time, waves, VDD, SETTLE, WINDOW)


def test_powerdown_needs_rest_before_the_release():
    with pytest.raises(measure.MeasureError):
        measure.powerdown(*powerdown_waves(25e-9, 25e-9, 25e-9, release=3e-6, ready_at=8e-6), VDD, SETTLE, WINDOW)


def test_powerdown_needs_settled_window_after_the_wake():
    with pytest.raises(measure.MeasureError):
        measure.powerdown(*powerdown_waves(25e-9, 25e-9, 25e-9, down=27e-6), VDD, SETTLE, WINDOW)


def test_powerdown_command_without_tap_fails(tmp_path):
    time, waves = powerdown_waves(25e-9, 25e-9, 25e-9)
    del waves["tap"]
    path = write(tmp_path / "powerdown.txt", time, waves)
    assert measure.main(["powerdown", "--file", str(path), "--vdd", "1.2", "--window-us", "2"]) == 1


def test_powerdown_command_prints_figures(tmp_path, capsys):
    time, waves = powerdown_waves(30e-9, 25e-9, 40e-9)
    path = write(tmp_path / "powerdown.txt", time, waves)
    assert measure.main(["powerdown", "--file", str(path), "--vdd", "1.2", "--window-us", "2"]) == 0
    assert "ivdd_pd_na = 40" in capsys.readouterr().out


# FILES

def test_file_round_trip_and_command(tmp_path, capsys):
    time, waves = wake_waves(release=1e-6, gate_at=3e-6, gate_rise=1e-6)
    path = write(tmp_path / "wake.txt", time, {"v(pd)": waves["pd"], "pd": waves["pd"], "gate": waves["gate"],
                                                "vpp": waves["vpp"], "ready": waves["ready"]})
    assert measure.main(["wake", "--file", str(path), "--vdd", "1.2"]) == 0
    assert "wake_time_us = 2.8995\n" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert measure.main(["wake", "--file", str(tmp_path / "none.txt"), "--vdd", "1.2"]) == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wake.txt"
    path.write_text("time pd gate vpp ready\n0 1.2 0 0 0\n1e-9 1.2 zero 0 0\n")
    assert measure.main(["wake", "--file", str(path), "--vdd", "1.2"]) == 1


def test_missing_column_fails(tmp_path):
    time, waves = wake_waves(release=1e-6, gate_at=3e-6, gate_rise=1e-6)
    path = write(tmp_path / "wake.txt", time, {"pd": waves["pd"], "gate": waves["gate"], "vpp": waves["vpp"]})
    assert measure.main(["wake", "--file", str(path), "--vdd", "1.2"]) == 1


# REFERENCE STUCK HIGH

def vref_high_waves(vpp_points, timeout_at=13.9e-6, gate_glitch=0.0, stop=50e-6):
    time = np.linspace(0, stop, 50001)
    pd = step(time, 1e-6, VDD, 0)
    vpp = np.interp(time, *zip(*vpp_points))
    timeout = step(time, timeout_at, 0, VDD) if timeout_at else np.zeros_like(time)
    gate = np.where((time > 0.5e-6) & (time < 0.6e-6), gate_glitch, 0.0)
    return time, {"pd": pd, "timeout": timeout, "vpp": vpp, "gate": gate}


def test_vref_high_known_answer():
    points = [(0, 0), (1e-6, 0), (4e-6, 3.7), (14e-6, 3.7), (44e-6, 2.5), (50e-6, 2.5)]
    figures = measure.vref_high(*vref_high_waves(points, gate_glitch=0.04), VDD)
    rise = 1e-6 + 3e-6 * 3.3 / 3.7
    fall = 14e-6 + 30e-6 * 0.4 / 1.2
    assert figures["over_limit_us"] == pytest.approx((fall - rise) * 1e6, abs=0.01)
    assert figures["vpp_peak_v"] == pytest.approx(3.7)
    assert figures["timeout_time_us"] == pytest.approx(12.9, abs=0.01)
    assert figures["gate_max_v"] == pytest.approx(0.04)


def test_vref_high_adds_excursions_in_both_orders():
    short_first = [(0, 0), (1e-6, 2.5), (2e-6, 3.5), (3e-6, 2.5), (10e-6, 2.5), (14e-6, 3.9), (18e-6, 2.5), (50e-6, 2.5)]
    long_first = [(0, 0), (1e-6, 2.5), (5e-6, 3.9), (9e-6, 2.5), (10e-6, 2.5), (11e-6, 3.5), (12e-6, 2.5), (50e-6, 2.5)]
    expected = 1e-6 * 0.2 / 1.0 * 2 + 4e-6 * 0.6 / 1.4 * 2
    for points in (short_first, long_first):
        figures = measure.vref_high(*vref_high_waves(points), VDD)
        assert figures["over_limit_us"] == pytest.approx(expected * 1e6, abs=0.01)
        assert figures["vpp_peak_v"] == pytest.approx(3.9)


def test_vref_high_counts_nothing_before_release():
    points = [(0, 3.6), (0.8e-6, 3.6), (0.9e-6, 2.5), (50e-6, 2.5)]
    figures = measure.vref_high(*vref_high_waves(points), VDD)
    assert figures["over_limit_us"] == 0
    assert figures["vpp_peak_v"] == pytest.approx(2.5)


def test_vref_high_fails_while_vpp_stays_up():
    points = [(0, 0), (1e-6, 0), (4e-6, 3.7), (50e-6, 3.4)]
    with pytest.raises(measure.MeasureError):
        measure.vref_high(*vref_high_waves(points), VDD)


def test_vref_high_needs_timeout():
    points = [(0, 0), (1e-6, 0), (4e-6, 3.7), (14e-6, 3.7), (44e-6, 2.5), (50e-6, 2.5)]
    with pytest.raises(measure.MeasureError):
        measure.vref_high(*vref_high_waves(points, timeout_at=None), VDD)


def test_vref_high_missing_column_fails(tmp_path):
    time, waves = vref_high_waves([(0, 0), (50e-6, 0)])
    path = write(tmp_path / "vref_high.txt", time, {"pd": waves["pd"], "vpp": waves["vpp"], "gate": waves["gate"]})
    assert measure.main(["vref_high", "--file", str(path), "--vdd", "1.2"]) == 1


def test_vref_high_garbled_file_fails(tmp_path):
    path = tmp_path / "vref_high.txt"
    path.write_text("time pd timeout vpp gate\n0 1.32 0 0 0\n1e-9 1.32 0 3.3V 0\n")
    assert measure.main(["vref_high", "--file", str(path), "--vdd", "1.32"]) == 1


# WAKE CANCELLED IN RAMP

def rewake_waves(cancel=3.2e-6, second=4.2e-6, ready_at=7.0e-6, ok_at=3.25e-6, connect_at=None, timeout_at=None):
    time = np.linspace(0, 10e-6, 100001)
    pd = step(time, 1e-6, VDD, 0) + step(time, cancel, 0, VDD) - step(time, second, 0, VDD)
    vpp = np.interp(time, [0, 1e-6, 3.3e-6, 10e-6], [0, 0, 2.53, 2.4])
    gate = np.zeros_like(time)
    gate[(time > cancel + 50e-9) & (time < cancel + 150e-9)] = 0.4
    gate[(time > cancel + 500e-9) & (time < cancel + 600e-9)] = 0.05
    gate[time > second + 2e-6] = 2.5
    ready = step(time, ready_at, 0, VDD)
    timeout = np.zeros_like(time) if timeout_at is None else step(time, timeout_at, 0, VDD)
    vpp_ok = step(time, ok_at, 0, VDD) - step(time, cancel + 2e-6, 0, VDD)
    gate_en = step(time, second + 1.5e-6, 0, VDD)
    if connect_at is not None:
        gate_en += step(time, connect_at, 0, VDD) - step(time, connect_at + 50e-9, 0, VDD)
    waves = {"pd": pd, "gate": gate, "vpp": vpp, "ready": ready, "timeout": timeout, "vpp_ok": vpp_ok,
             "gate_en": gate_en}
    return time, waves


def test_rewake_known_answer():
    figures = measure.rewake(*rewake_waves(), VDD)
    assert figures["ready_time_us"] == pytest.approx(2.8, abs=0.01)
    assert figures["timeout_set"] == 0
    assert figures["vpp_peak_v"] == pytest.approx(2.53, abs=1e-3)
    assert figures["gate_pd_max_v"] == pytest.approx(0.05)
    assert figures["gate_release_v"] == pytest.approx(0.0)
    assert figures["vpp_at_pd_v"] == pytest.approx(2.53 * 2.2 / 2.3, abs=2e-3)
    assert figures["ramp_peak_v"] == pytest.approx(2.53, abs=1e-3)
    assert figures["gate_en_at_pd_v"] == pytest.approx(0.0)
    assert figures["first_connect"] == 0
    assert figures["first_ready"] == 0
    assert figures["pd_after_vpp_ok_ns"] == pytest.approx(-50, abs=1)


def test_rewake_counts_from_second_release():
    early = measure.rewake(*rewake_waves(second=4.2e-6), VDD)
    late = measure.rewake(*rewake_waves(second=4.7e-6), VDD)
    assert early["ready_time_us"] - late["ready_time_us"] == pytest.approx(0.5, abs=0.01)


def test_rewake_sees_connect_and_timeout():
    figures = measure.rewake(*rewake_waves(connect_at=3.1e-6, ok_at=3.0e-6, timeout_at=8e-6), VDD)
    assert figures["first_connect"] == 1
    assert figures["timeout_set"] == 1
    assert figures["pd_after_vpp_ok_ns"] == pytest.approx(200, abs=1)


def test_rewake_without_second_release_fails():
    time, waves = rewake_waves()
    waves["pd"] = step(time, 1e-6, VDD, 0) + step(time, 3.2e-6, 0, VDD)
    with pytest.raises(measure.MeasureError):
        measure.rewake(time, waves, VDD)


def test_rewake_without_ready_fails():
    time, waves = rewake_waves()
    waves["ready"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.rewake(time, waves, VDD)


def test_rewake_missing_column_fails(tmp_path):
    time, waves = rewake_waves()
    del waves["gate_en"]
    path = write(tmp_path / "rewake.txt", time, waves)
    assert measure.main(["rewake", "--file", str(path), "--vdd", "1.2"]) == 1


def test_rewake_garbled_file_fails(tmp_path):
    path = tmp_path / "rewake.txt"
    path.write_text("time pd gate vpp ready timeout vpp_ok gate_en\n0 1.2 0 0 0 0 0 0\n1e-9 1.2 0 2.5V 0 0 0 0\n")
    assert measure.main(["rewake", "--file", str(path), "--vdd", "1.2"]) == 1


# CLOCK BUFFER INPUT GATE

PERIOD = 50e-9


def pulses(time, starts, width, edge=0.2e-9):
    """A 0 to VDD pulse of the given width (at VDD/2) from each start, with linear edges."""
    value = np.zeros_like(time)
    for start in starts:
        rise = step(time, start - edge / 2, 0, VDD, edge)
        fall = step(time, start + width - edge / 2, 0, VDD, edge)
        value = np.maximum(value, rise - fall)
    return value


def clkbuf_waves(fractions, width=23e-9, gap=2e-9, cycles=3):
    """Openings at the given fractions of the cycle, each followed by whole phases one after the other."""
    time = np.arange(0, (len(fractions) * 8 + 4) * PERIOD, 0.02e-9)
    clk = pulses(time, np.arange(0, time[-1], PERIOD), PERIOD / 2)
    vpp_ok = np.full_like(time, VDD)
    ph1_starts, ph2_starts = [], []
    for k, fraction in enumerate(fractions):
        opening = (8 * k + 1 + fraction) * PERIOD
        vpp_ok = np.minimum(vpp_ok, VDD - pulses(time, [opening], 3 * PERIOD))
        first = (8 * k + 2) * PERIOD
        ph1_starts += [first + n * PERIOD + gap for n in range(cycles)]
        ph2_starts += [first + n * PERIOD + PERIOD / 2 + gap for n in range(cycles)]
    return time, {"clk": clk, "vpp_ok": vpp_ok, "ph1h": pulses(time, ph1_starts, width),
                  "ph2h": pulses(time, ph2_starts, width)}


def test_clkbuf_known_answer():
    time, waves = clkbuf_waves([(k + 0.5) / 12 for k in range(12)])
    figures = measure.clkbuf(time, waves, VDD)
    assert figures["openings"] == 12
    assert figures["opening_spacing_ns"] == pytest.approx(PERIOD / 12 * 1e9, abs=0.05)
    assert figures["phases"] == 72
    assert figures["shortest_phase_ns"] == pytest.approx(23.0, abs=0.01)
    # 2 ns between edges at VDD/2, less 0.8 of a 0.2 ns edge between the 10% points
    assert figures["nonoverlap_ns"] == pytest.approx(2.0 - 0.16, abs=0.01)


def test_clkbuf_spacing_shows_the_widest_gap_of_the_sweep():
    time, waves = clkbuf_waves([0.05, 0.1, 0.15, 0.6])
    assert measure.clkbuf(time, waves, VDD)["opening_spacing_ns"] == pytest.approx(0.45 * PERIOD * 1e9, abs=0.05)


@pytest.mark.parametrize("name", ["ph1h", "ph2h"])
def test_clkbuf_short_phase_in_either_phase(name):
    time, waves = clkbuf_waves([0.25, 0.75])
    rise = measure.crossings(time, waves[name], VDD / 2, "rise")[3]
    waves[name] = np.where((time > rise + 10e-9) & (time < rise + 30e-9), 0.0, waves[name])
    assert measure.clkbuf(time, waves, VDD)["shortest_phase_ns"] == pytest.approx(10.0, abs=0.05)


def test_clkbuf_runt_phase_counts_as_zero():
    time, waves = clkbuf_waves([0.25, 0.75])
    runt = (time > 9.05 * PERIOD) & (time < 9.1 * PERIOD)
    waves["ph1h"] = np.where(runt, 0.4, waves["ph1h"])
    assert measure.clkbuf(time, waves, VDD)["shortest_phase_ns"] == 0.0


@pytest.mark.parametrize("late", ["ph1h", "ph2h"])
def test_clkbuf_overlap_in_either_order_is_negative(late):
    time, waves = clkbuf_waves([0.25, 0.75])
    rise = measure.crossings(time, waves[late], VDD / 2, "rise")[1]
    waves[late] = np.where((time > rise - 3e-9) & (time < rise), VDD, waves[late])
    # rises 3 ns early in one step; the other falls 2 ns before the old rise, its 10% point 0.08 ns later
    assert measure.clkbuf(time, waves, VDD)["nonoverlap_ns"] == pytest.approx(-1.08, abs=0.02)


def test_clkbuf_ignores_phases_before_the_first_opening():
    time, waves = clkbuf_waves([0.25, 0.75])
    waves["ph1h"] = np.maximum(waves["ph1h"], pulses(time, [0.2 * PERIOD], 2e-9))
    assert measure.clkbuf(time, waves, VDD)["shortest_phase_ns"] == pytest.approx(23.0, abs=0.01)


def test_clkbuf_without_opening_fails():
    time, waves = clkbuf_waves([0.25])
    waves["vpp_ok"] = np.full_like(time, VDD)
    with pytest.raises(measure.MeasureError):
        measure.clkbuf(time, waves, VDD)


def test_clkbuf_without_phases_fails():
    time, waves = clkbuf_waves([0.25])
    waves["ph1h"] = np.zeros_like(time)
    waves["ph2h"] = np.zeros_like(time)
    with pytest.raises(measure.MeasureError):
        measure.clkbuf(time, waves, VDD)


def test_clkbuf_missing_column_fails(tmp_path):
    time, waves = clkbuf_waves([0.25])
    del waves["ph2h"]
    path = write(tmp_path / "clkbuf.txt", time, waves)
    assert measure.main(["clkbuf", "--file", str(path), "--vdd", "1.2"]) == 1


def test_clkbuf_garbled_file_fails(tmp_path):
    path = tmp_path / "clkbuf.txt"
    path.write_text("time clk vpp_ok ph1h ph2h\n0 0 1.2 0 0\n1e-9 0 1.2 high 0\n")
    assert measure.main(["clkbuf", "--file", str(path), "--vdd", "1.2"]) == 1
