"""Tests of the waveform measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import measure  # noqa: E402


def square_wave(periods, step=1e-9, vdd=1.8, start=0.0, edge=2e-9):
    """Square wave with 2 ns edges whose falling edges are spaced by the given periods."""
    falls = start + np.concatenate([[0.0], np.cumsum(periods)])
    corners_t, corners_v = [0.0], [vdd]
    for index, fall in enumerate(falls):
        period = periods[min(index, len(periods) - 1)]
        rise = fall + period / 2
        corners_t += [fall - edge / 2, fall + edge / 2, rise - edge / 2, rise + edge / 2]
        corners_v += [vdd, 0.0, 0.0, vdd]
    time = np.arange(0.0, falls[-1] + periods[-1] * 0.75, step)
    return time, np.interp(time, corners_t, corners_v), falls


def write_wave(path, columns):
    header = " ".join(["time"] + [f"v{i}" for i in range(len(columns) - 1)])
    np.savetxt(path, np.column_stack(columns), header=header, comments="")


# crossings

def test_crossings_find_falling_edges_at_known_times():
    time, value, edges = square_wave([2e-6] * 5, start=1e-6)
    found = measure.crossings(time, value, 0.9, "fall")
    assert np.allclose(found, edges[: len(found)], atol=2e-9)
    assert len(found) == len(edges)


def test_crossings_rise_and_fall_differ_by_half_period():
    time, value, _ = square_wave([2e-6] * 4, start=1e-6)
    fall = measure.crossings(time, value, 0.9, "fall")
    rise = measure.crossings(time, value, 0.9, "rise")
    assert np.allclose(rise[: len(fall)] - fall[: len(rise)], 1e-6, atol=2e-9)


def test_crossings_reject_unknown_edge():
    with pytest.raises(measure.MeasureError):
        measure.crossings(np.arange(3.0), np.arange(3.0), 1.0, "both")


# stop rule

def test_stable_period_returns_second_period():
    edges = np.array([10e-6, 30e-6, 50e-6, 70e-6])
    period, first, last = measure.stable_period(edges, 5e-6)
    assert period == pytest.approx(20e-6)
    assert (first, last) == (10e-6, 50e-6)


def test_stable_period_fails_when_periods_disagree():
    edges = np.array([10e-6, 30e-6, 50.1e-6])
    with pytest.raises(measure.MeasureError):
        measure.stable_period(edges, 0.0)


def test_stable_period_holds_its_tolerance_of_five_in_ten_thousand():
    # 0.03% apart passes, 0.07% apart fails
    measure.stable_period(np.array([0.0, 20e-6, 40.006e-6]), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.stable_period(np.array([0.0, 20e-6, 40.014e-6]), 0.0)

def test_stable_period_fails_with_too_few_edges():
    with pytest.raises(measure.MeasureError):
        measure.stable_period(np.array([60e-6, 80e-6]), 55e-6)


# wake-up

def test_wake_time_skips_unsettled_periods():
    periods = [30e-6, 22e-6, 20.1e-6, 20e-6, 20e-6, 20e-6]
    edges = 5e-6 + 14e-6 + np.concatenate([[0.0], np.cumsum(periods)])
    wake = measure.wake_time(edges, 5e-6)
    assert wake == pytest.approx(14e-6 + 30e-6 + 22e-6)


def test_wake_time_of_settled_start_is_first_edge():
    edges = 5e-6 + 14e-6 + 20e-6 * np.arange(8)
    assert measure.wake_time(edges, 5e-6) == pytest.approx(14e-6)


def test_wake_time_in_both_orders_of_a_late_glitch():
    base = list(20e-6 * np.ones(8))
    early = base.copy()
    early[1] = 24e-6
    late = base.copy()
    late[4] = 24e-6
    edges_early = 10e-6 + np.concatenate([[0.0], np.cumsum(early)])
    edges_late = 10e-6 + np.concatenate([[0.0], np.cumsum(late)])
    assert measure.wake_time(edges_early, 0.0) == pytest.approx(edges_early[2])
    assert measure.wake_time(edges_late, 0.0) == pytest.approx(edges_late[5])


def test_wake_time_fails_when_never_settled():
    edges = np.cumsum([10e-6, 12e-6, 15e-6, 19e-6])
    with pytest.raises(measure.MeasureError):
        measure.wake_time(edges, 0.0)


# linearity fit

def test_relative_fit_recovers_a_line():
    resistance = np.array([10e3, 100e3, 1e6, 10e6])
    slope, offset, worst = measure.relative_fit(resistance, 0.197e-9 * resistance + 50e-9)
    assert slope == pytest.approx(0.197e-9, rel=1e-9)
    assert offset == pytest.approx(50e-9, rel=1e-6)
    assert worst < 1e-9


def test_relative_fit_reports_a_two_percent_point_with_its_size():
    resistance = np.array([10e3, 30e3, 100e3, 300e3, 1e6, 3e6, 10e6])
    period = 0.197e-9 * resistance
    period[3] *= 1.02
    _, _, worst = measure.relative_fit(resistance, period)
    assert worst == pytest.approx(1.615, abs=0.01)


def test_relative_fit_weights_relative_residuals():
    resistance = np.array([10e3, 100e3, 1e6, 10e6])
    period = 0.2e-9 * resistance
    period[-1] *= 1.01
    slope, _, _ = measure.relative_fit(resistance, period)
    # an absolute fit would follow the 10 MOhm point; a relative one stays near the others
    assert slope < 0.2e-9 * 1.005


def test_relative_fit_rejects_garbage():
    with pytest.raises(measure.MeasureError):
        measure.relative_fit([1, 2], [1, 2])
    with pytest.raises(measure.MeasureError):
        measure.relative_fit([1, 2, 3], [1, -2, 3])


# drift

def test_box_drift_known_value():
    drift = measure.box_drift([-20, 27, 85], [1.0, 1.0105, 1.0])
    assert drift == pytest.approx(0.0105 / (1.0105 * 105) * 1e6)


def test_box_drift_is_order_independent():
    forward = measure.box_drift([-20, 27, 85], [0.99, 1.0, 1.02])
    backward = measure.box_drift([85, 27, -20], [1.02, 1.0, 0.99])
    assert forward == pytest.approx(backward)
    assert forward == pytest.approx(0.03 / 105 * 1e6)


def test_box_drift_needs_reference():
    with pytest.raises(measure.MeasureError):
        measure.box_drift([-20, 85], [1.0, 1.0])


# range

def test_range_errors_sign_and_size():
    line = ((100e3, 20e-6), (1e6, 200e-6))
    errors = measure.range_errors(*line, [(10e3, 2.2e-6), (33e6, 6.6e-3 * 0.95)])
    assert errors[0] == pytest.approx(10.0)
    assert errors[1] == pytest.approx(-5.0)


# averages

def test_average_of_a_ramp():
    time = np.linspace(0.0, 1.0, 101)
    assert measure.average(time, 2 * time, 0.25, 0.75) == pytest.approx(1.0)


def test_average_rejects_reversed_window():
    with pytest.raises(measure.MeasureError):
        measure.average(np.arange(3.0), np.arange(3.0), 2.0, 1.0)


# waveform files

def test_load_wave_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.load_wave(tmp_path / "absent.txt", 1)


def test_load_wave_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(osc)\n0 1\n1e-9 garbage\n2e-9 1\n")
    with pytest.raises(measure.MeasureError):
        measure.load_wave(path, 1)


def test_load_wave_wrong_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(path, [np.arange(5.0), np.arange(5.0)])
    with pytest.raises(measure.MeasureError):
        measure.load_wave(path, 3)


def test_post_wake_prints_known_wake(tmp_path, capsys):
    time, value, edges = square_wave([20e-6] * 8, step=20e-9, start=19e-6)
    write_wave(tmp_path / "wake.txt", [time, value])
    measure.post_wake(tmp_path, 1.8, 5e-6)
    printed = capsys.readouterr().out
    assert "wake_us = 14.0" in printed


def test_post_active_subtracts_sensor_and_copies(tmp_path, capsys):
    time, value, _ = square_wave([20e-6] * 6, step=20e-9, start=10e-6)
    supply = np.full_like(time, -(30e-6 + 1.2 * 5e-6))
    sense = np.full_like(time, 0.5)
    write_wave(tmp_path / "active.txt", [time, value, supply, sense])
    measure.post_active(tmp_path, 1.8, 5e-6, 100e3)
    printed = capsys.readouterr().out
    assert "iactive_ua = 30.0000" in printed


CORE_CURRENTS = (50e-6, 5e-6, 500e-9, 50e-9)


def write_core_runs(folder, periods, currents=CORE_CURRENTS):
    for name, period, current in zip(["50e-6", "5e-6", "500e-9", "50e-9"], periods, currents):
        time, value, _ = square_wave([period] * 4, step=period / 2000, start=56e-6)
        write_wave(folder / f"i{name}.txt", [time, value, np.full_like(time, current)])


def test_post_core_of_an_exact_law_is_zero(tmp_path, capsys):
    write_core_runs(tmp_path, [98.5e-12 / current + 60e-9 for current in CORE_CURRENTS])
    measure.post_core(tmp_path, 1.8, 55e-6)
    printed = capsys.readouterr().out
    assert "core_dev_pct = 0.0000" in printed
    assert "input_5e-6_ua = 5.000000" in printed


def test_post_core_reports_a_bent_point(tmp_path, capsys):
    periods = [98.5e-12 / current for current in CORE_CURRENTS]
    periods[1] *= 1.02
    write_core_runs(tmp_path, periods)
    measure.post_core(tmp_path, 1.8, 55e-6)
    worst = float(capsys.readouterr().out.split("core_dev_pct = ")[1])
    # a fit through four points spreads a 2% bend over the others
    assert 1.0 < worst < 2.0


def test_post_core_fails_on_a_missing_run(tmp_path):
    write_core_runs(tmp_path, [98.5e-12 / current for current in CORE_CURRENTS])
    (tmp_path / "i50e-9.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.post_core(tmp_path, 1.8, 55e-6)


def test_main_fails_on_missing_waveform(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["measure.py", "wake", "5e-6"]) == 1
    assert measure.main(["measure.py", "nonsense"]) == 2


def write_uneven_duty(path, falls, vdd=1.8, edge=2e-9):
    """Falling edges at the given times; rising edges alternate between 40% and 60% of the period
    after each fall, so only the falling edges are evenly spaced."""
    period = falls[1] - falls[0]
    corners_t, corners_v = [0.0], [vdd]
    for index, fall in enumerate(falls):
        rise = fall + period * (0.4 if index % 2 else 0.6)
        corners_t += [fall - edge / 2, fall + edge / 2, rise - edge / 2, rise + edge / 2]
        corners_v += [vdd, 0.0, 0.0, vdd]
    time = np.sort(np.concatenate([np.linspace(0.0, falls[-1], 20000), corners_t[1:]]))
    write_wave(path, [time, np.interp(time, corners_t, corners_v)])


RANGE_FULL_BIAS = {"r1k_500mv": 0.21e-6, "r100k": 20e-6, "r1m": 200e-6}


def write_range_full_bias(folder, periods=RANGE_FULL_BIAS):
    for name, period in periods.items():
        count = int(60e-6 / period) + 4 if period < 35e-6 else 3
        time, value, _ = square_wave([period] * count, step=period / 200, start=36e-6 if count == 3 else 0.0)
        write_wave(folder / f"{name}.txt", [time, value])


def test_post_range_full_bias_reads_1k_against_the_line(tmp_path, capsys):
    # the line through 20 us at 100 kOhm and 200 us at 1 MOhm gives 0.2 us at 1 kOhm
    write_range_full_bias(tmp_path)
    measure.post_range_full_bias(tmp_path, 1.8, 35e-6)
    printed = capsys.readouterr().out
    assert "period_r1k_500mv_us = 0.210000" in printed
    assert "error_1k_pct = 5.0000" in printed


def test_post_range_full_bias_in_both_orders_of_the_line(tmp_path, capsys):
    # a line with an offset: 25 us and 205 us put 1 kOhm at 5.2 us
    periods = {"r1k_500mv": 2.6e-6, "r100k": 25e-6, "r1m": 205e-6}
    write_range_full_bias(tmp_path, periods)
    measure.post_range_full_bias(tmp_path, 1.8, 35e-6)
    assert "error_1k_pct = 50.0000" in capsys.readouterr().out
    swapped = {"r1k_500mv": 2.6e-6, "r100k": 205e-6, "r1m": 25e-6}
    write_range_full_bias(tmp_path, swapped)
    measure.post_range_full_bias(tmp_path, 1.8, 35e-6)
    assert "error_1k_pct = 50.0000" not in capsys.readouterr().out


def test_post_range_full_bias_fails_on_a_missing_run(tmp_path):
    write_range_full_bias(tmp_path)
    (tmp_path / "r1m.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.post_range_full_bias(tmp_path, 1.8, 35e-6)


def test_post_range_full_bias_times_falling_edges(tmp_path, capsys):
    write_range_full_bias(tmp_path)
    write_uneven_duty(tmp_path / "r1k_500mv.txt", 0.21e-6 * np.arange(1, 250))
    measure.post_range_full_bias(tmp_path, 1.8, 35e-6)
    assert "error_1k_pct = 5.0000" in capsys.readouterr().out


def write_range_low_bias(folder, low_period):
    write_range_full_bias(folder, {"r100k": 20e-6, "r1m": 200e-6})
    time, value, _ = square_wave([low_period] * 3, step=low_period / 2000, start=40e-3)
    write_wave(folder / "r33m_50mv.txt", [time, value])


def test_post_range_low_bias_reads_33m_as_330m(tmp_path, capsys):
    # the line through 20 us at 100 kOhm and 200 us at 1 MOhm gives 66 ms at 330 MOhm
    write_range_low_bias(tmp_path, 66e-3 * 0.84)
    measure.post_range_low_bias(tmp_path, 1.8, 35e-6)
    printed = capsys.readouterr().out
    assert "period_r33m_50mv_us = 55440.000000" in printed
    assert "error_33m_pct = 16.0000" in printed


def test_post_range_low_bias_fails_on_a_missing_run(tmp_path):
    write_range_low_bias(tmp_path, 66e-3)
    (tmp_path / "r100k.txt").unlink()
    with pytest.raises(measure.MeasureError):
        measure.post_range_low_bias(tmp_path, 1.8, 35e-6)


def test_post_range_low_bias_times_falling_edges(tmp_path, capsys):
    write_range_low_bias(tmp_path, 66e-3)
    write_uneven_duty(tmp_path / "r33m_50mv.txt", 40e-3 + 66e-3 * 0.84 * np.arange(5))
    measure.post_range_low_bias(tmp_path, 1.8, 35e-6)
    assert "error_33m_pct = 16.0000" in capsys.readouterr().out
